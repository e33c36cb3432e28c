# ============================================================================
# test_card.tcl    cell card reader and Verilog writer
# ============================================================================

source [file join $root tools verilog.tcl]

proc card_error {text} {
    global scratch
    set path [file join $scratch card.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    catch {card::read $path} message
    return [string map [list $path CARD] $message]
}

set good {cell fuv_x "Test cell"
sites 2
pin Y output
pin A input
function Y "!A"}

set handle [open [file join $scratch good.tcl] w]
puts $handle $good
close $handle

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

test card_inverter {
    set card [card::read [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl]]
    list [dict get $card name] [dict get $card sites] [dict get $card pins] \
        [dict get $card functions] [dict get $card peers]
} {fuv_inv_2 5 {Y output A input VDD power VSS ground} {Y !A} {sg13g2_inv_1 sg13g2_inv_2}}
test card_good {dict get [card::read [file join $scratch good.tcl]] name} fuv_x

test card_missing {
    catch {card::read [file join $scratch none.tcl]} message
    string match "card: no readable file *" $message
} 1
test card_unknown_command {card_error "$good\nstrength 2"} \
    {card: CARD: invalid command name "strength"}
test card_no_sites {card_error {cell fuv_x "Test"
pin Y output}} {card: CARD: no 'sites' given}
test card_bad_sites {card_error "$good\nsites 0"} \
    {card: CARD: sites must be a positive integer, not '0'}
test card_bad_direction {card_error "$good\npin B sideways"} \
    {card: CARD: pin B: direction 'sideways' is not one of input output inout power ground}
test card_pin_twice {card_error "$good\npin A input"} {card: CARD: pin A given twice}
test card_unknown_pin {card_error "$good\nfunction Y \"!B\""} \
    {card: CARD: function of Y names unknown pin B}
test card_verilog_operator {card_error "$good\nfunction Y \"~A\""} \
    {card: CARD: function of Y: '~A' uses an operator outside ! & | ^ ( )}
test card_no_exec {card_error "$good\nexec true"} \
    {card: CARD: invalid command name "exec"}

# ----------------------------------------------------------------------------
# Peers and composites
# ----------------------------------------------------------------------------

proc card_from {text} {
    set path [write_file peer.card.tcl $text]
    return [card::read $path]
}

test peer_map {
    set card [card_from "$good\npeer kit_a kit_b Y=X\npeer kit_c"]
    list [dict get $card peers] [dict get $card peer_pins]
} {{kit_a kit_b kit_c} {kit_a {Y X} kit_b {Y X} kit_c {}}}
test peer_pin_names {
    set card [card_from "$good\npeer kit_a Y=X\npeer kit_c"]
    list [card::peer_pin $card kit_a Y] [card::peer_pin $card kit_a A] \
        [card::peer_pin $card kit_c Y]
} {X A Y}
test peer_map_swap {
    dict get [card_from "$good\npeer kit_a Y=A A=Y"] peer_pins
} {kit_a {Y A A Y}}
test peer_map_unknown_pin {card_error "$good\npeer kit_a Q=X"} \
    {card: CARD: peer kit_a maps Q, which is not a pin of the card}
test peer_map_clash {card_error "$good\npeer kit_a Y=A"} \
    {card: CARD: peer kit_a takes both Y and A to its pin A}
test peer_map_garbled {card_error "$good\npeer kit_a Y="} \
    {card: CARD: peer: 'Y=' is not PIN=PEER_PIN}
test peer_map_two_signs {card_error "$good\npeer kit_a Y=X=Z"} \
    {card: CARD: peer: 'Y=X=Z' is not PIN=PEER_PIN}
test peer_map_twice {card_error "$good\npeer kit_a Y=X Y=Z"} \
    {card: CARD: peer: pin Y is mapped twice}
test peer_map_alone {card_error "$good\npeer Y=X"} {card: CARD: peer names no kit cell}
test peer_twice {card_error "$good\npeer kit_a\npeer kit_b kit_a Y=X"} \
    {card: CARD: peer kit_a given twice}

test composite {
    set card [card_from "$good\ncomposite kit_pair kit_a kit_b kit_a"]
    list [dict get $card composites] [dict get $card peers]
} {{kit_pair {kit_a kit_b kit_a}} {}}
test composite_empty {card_error "$good\ncomposite kit_pair"} \
    {card: CARD: composite kit_pair names no kit cell}
test composite_twice {card_error "$good\ncomposite kit_pair kit_a\ncomposite kit_pair kit_b"} \
    {card: CARD: composite kit_pair given twice}

test card_filter {
    set card [card::read [file join $root cells fuv_tfilt_1 fuv_tfilt_1.card.tcl]]
    list [dict get $card peers] [dict get $card peer_pins] [dict get $card composites]
} {sg13g2_dlygate4sd3_1 {sg13g2_dlygate4sd3_1 {Y X}} {}}
test card_majority {
    set card [card::read [file join $root cells fuv_maj3_1 fuv_maj3_1.card.tcl]]
    list [dict get $card peers] [dict get $card composites]
} {{} {kit_maj3 {sg13g2_and2_1 sg13g2_or2_1 sg13g2_a21o_1}}}

# ----------------------------------------------------------------------------
# Function text
# ----------------------------------------------------------------------------

test parenthesize_order {card::parenthesize "!(A & B) | C ^ !D"} {(!(A & B) | (C ^ !D))}
test parenthesize_xor_before_and {card::parenthesize "A&B^C"} {(A & (B ^ C))}
test parenthesize_majority {card::parenthesize "A&B | B&C | C&A"} \
    {(((A & B) | (B & C)) | (C & A))}
test parenthesize_ends_early {catch {card::parenthesize "A&"} message; set message} \
    "card: function 'A&' ends early"
test parenthesize_unclosed {catch {card::parenthesize "(A|B"} message; set message} \
    "card: function '(A|B' has an unclosed parenthesis"
test parenthesize_trailing {catch {card::parenthesize "A)"} message; set message} \
    "card: function 'A)' has ')' where it should end"
test card_garbled_function {card_error "$good\nfunction Y \"A|\""} \
    {card: CARD: card: function 'A|' ends early}

# ----------------------------------------------------------------------------
# Flip-flop storage
# ----------------------------------------------------------------------------

set flop {cell fuv_f "Test flop"
sites 2
pin Q output
pin Q_N output
pin CLK input
pin D input
pin RESET_B input
function Q "IQ"
function Q_N "IQN"}

test card_flipflop_cell {
    set card [card::read [file join $root cells fuv_dfrbp_1 fuv_dfrbp_1.card.tcl]]
    list [card::is_sequential $card] [card::states $card] \
        [card::flipflop_group $card clocked_on] [card::flipflop_group $card next_state] \
        [card::flipflop_group $card clear] [card::flipflop_group $card preset]
} {1 {IQ IQN} CLK D !RESET_B {}}
test card_flipflop_combinational {
    set card [card::read [file join $root cells fuv_inv_2 fuv_inv_2.card.tcl]]
    list [card::is_sequential $card] [card::states $card] [card::flipflop_group $card clear]
} {0 {} {}}
test card_flipflop_state_without_storage {card_error $flop} \
    {card: CARD: function of Q names unknown pin IQ}
test card_flipflop_good {
    set path [file join $scratch flop.tcl]
    write_file $path "$flop\nflipflop IQ IQN clocked_on CLK next_state D clear \"!RESET_B\""
    card::states [card::read $path]
} {IQ IQN}
test card_flipflop_twice {card_error "$flop
flipflop IQ IQN clocked_on CLK next_state D
flipflop IQ IQN clocked_on CLK next_state D"} {card: CARD: flipflop given twice}
test card_flipflop_no_clock {card_error "$flop\nflipflop IQ IQN next_state D"} \
    {card: CARD: flipflop: no clocked_on given}
test card_flipflop_no_next_state {card_error "$flop\nflipflop IQ IQN clocked_on CLK"} \
    {card: CARD: flipflop: no next_state given}
test card_flipflop_unknown_key {card_error "$flop\nflipflop IQ IQN clocked_on CLK next_state D reset R"} \
    {card: CARD: flipflop: unknown key 'reset'}
test card_flipflop_odd_words {card_error "$flop\nflipflop IQ IQN clocked_on CLK next_state"} \
    {card: CARD: flipflop: 'clocked_on CLK next_state' is not a list of keys and expressions}
test card_flipflop_same_states {card_error "$flop\nflipflop IQ IQ clocked_on CLK next_state D"} \
    {card: CARD: flipflop: both states are named IQ}
test card_flipflop_output_in_group {card_error "$flop\nflipflop IQ IQN clocked_on CLK next_state Q"} \
    {card: CARD: flipflop next_state names Q, which is not an input pin}
test card_flipflop_garbled_group {card_error "$flop\nflipflop IQ IQN clocked_on CLK next_state \"D &\""} \
    {card: CARD: flipflop next_state: card: function 'D &' ends early}
test card_flipflop_operator {card_error "$flop\nflipflop IQ IQN clocked_on CLK next_state \"~D\""} \
    {card: CARD: flipflop: next_state '~D' uses an operator outside ! & | ^ ( )}
