// ============================================================================
// domino_inverted.v    fuv_dmaj3_1 on the inverted flip-flop clock
// ============================================================================

module domino_inverted (CLK, RESET_B, D, Y);
    input CLK;
    input RESET_B;
    input [2:0] D;
    output Y;

    wire clock_n;
    wire [2:0] q;

    fuv_dfrbp_1 flop_a (.D(D[0]), .CLK(CLK), .RESET_B(RESET_B), .Q(q[0]), .Q_N());
    fuv_dfrbp_1 flop_b (.D(D[1]), .CLK(CLK), .RESET_B(RESET_B), .Q(q[1]), .Q_N());
    fuv_dfrbp_1 flop_c (.D(D[2]), .CLK(CLK), .RESET_B(RESET_B), .Q(q[2]), .Q_N());
    fuv_inv_2 clock_inverter (.A(CLK), .Y(clock_n));
    fuv_dmaj3_1 domino (.A(q[0]), .B(q[1]), .C(q[2]), .CLK(clock_n), .Y(Y));
endmodule
