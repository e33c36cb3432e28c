# ============================================================================
# fuv_dmaj3_1.card.tcl    footed domino majority voter, drive 1, cell card
# ============================================================================

cell      fuv_dmaj3_1 "Footed domino majority of three, drive 1"
sites     10

pin       Y   output
pin       A   input
pin       B   input
pin       C   input
pin       CLK input
pin       VDD power
pin       VSS ground

function  Y   "CLK & ((A & B) | (B & C) | (C & A))"
domino    CLK dyn
peer      fuv_maj3_1
note      "The dynamic node dyn precharges while CLK is low, when Y is low, and evaluates while CLK is high. A, B and C may rise while CLK is high but must not fall: a fall leaves Y at a stale 1 until CLK falls."
note      "The setup of a falling input to CLK rising and its hold to CLK falling bound the evaluation window only when the inputs are launched by the edge that starts the precharge, as in tmr8, where CLK is the block clock inverted. Clocked on the same edge as the flip-flops that feed it, the gate passes timing with nearly a whole period of slack while its inputs fall inside the evaluation, so that use needs set_multicycle_path -setup 0 and -hold -1 on A, B and C."
