# ============================================================================
# fuv_dmaj3_1.draw.tcl    drawing commands of fuv_dmaj3_1, for Magic
# ============================================================================
#
# Run from the project root as:
#   magic -dnull -noconsole -rcfile <kit magicrc> \
#       cells/fuv_dmaj3_1/fuv_dmaj3_1.draw.tcl
# Coordinates are in units of 10 nm.

source tech/template.tcl

proc draw {layer x1 y1 x2 y2} {
    box [expr {$x1 / 100.0}]um [expr {$y1 / 100.0}]um \
        [expr {$x2 / 100.0}]um [expr {$y2 / 100.0}]um
    paint $layer
}

proc mark {net x1 y1 x2 y2} {
    box [expr {$x1 / 100.0}]um [expr {$y1 / 100.0}]um \
        [expr {$x2 / 100.0}]um [expr {$y2 / 100.0}]um
    label $net c metal1
}

drc off
load fuv_dmaj3_1
units microns
template::frame 10 6 7

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------

# One diffusion strip, left to right: Y, VSS, foot, low_series, dyn,
# low_shared, foot, low_shared. The two foot regions join on Metal1 below
# the strip, the two low_shared regions above it.

foreach rect {
    {76 119 443 183} {76 109 161 119} {130 99 205 119}
} { draw ndiff {*}$rect }

foreach rect {
    {110 109 123 183} {161 99 174 183} {212 119 225 183} {243 119 256 183}
    {294 119 307 183} {345 119 358 183} {396 119 409 183}
} { draw nmos {*}$rect }

foreach rect {
    {83 116 99 132}   {83 160 99 176}
    {134 116 150 132} {134 160 150 176}
    {185 126 201 142} {185 160 201 176}
    {267 126 283 142} {267 160 283 176}
    {318 126 334 142} {318 160 334 176}
    {369 126 385 142}
    {420 126 436 142} {420 160 436 176}
} { draw ndiffc {*}$rect }

# gate ends, pads, A and B bridges
foreach rect {
    {110 91 123 109}  {110 183 123 197} {110 197 140 227}
    {161 81 174 99}   {161 183 174 197} {158 197 188 227}
    {212 39 225 119}  {212 183 225 201}
    {243 70 256 119}  {243 183 256 201}
    {294 101 307 119} {294 183 307 197} {294 197 324 227}
    {345 70 358 119}  {345 183 358 197} {342 197 372 227}
    {396 39 409 119}  {396 183 409 197} {390 197 420 227}
    {212 39 409 52}   {243 70 358 83}
} { draw poly {*}$rect }

foreach rect {
    {117 204 133 220} {165 204 181 220} {301 204 317 220}
    {349 204 365 220} {397 204 413 220}
} { draw polycont {*}$rect }

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------

# Output inverter on the left (Y, VDD), then precharge and keeper on a
# strip of their own (VDD, dyn, VDD).

foreach rect {
    {76 399 157 511} {209 399 256 483} {256 399 301 438} {256 438 294 483}
    {301 399 365 438}
} { draw pdiff {*}$rect }

foreach rect {
    {110 399 123 511} {243 399 256 483} {301 399 331 438}
} { draw pmos {*}$rect }

foreach rect {
    {83 406 99 422}   {83 440 99 456}   {83 474 99 490}
    {134 406 150 422} {134 440 150 456} {134 474 150 490}
    {216 406 232 422} {216 440 232 456}
    {267 406 283 422} {267 440 283 456}
    {342 406 358 422}
} { draw pdiffc {*}$rect }

# The keeper and the inverter form a loop that must cross itself once, so
# the keeper gate reaches Y over a poly bridge on the rail side, under the
# VDD straps.
foreach rect {
    {110 385 123 399} {110 355 140 385} {110 511 123 529}
    {243 385 256 399} {226 355 256 385} {243 483 256 501}
    {301 381 331 399} {301 438 331 573}
    {106 560 331 573} {76 553 106 583}
} { draw poly {*}$rect }

foreach rect {
    {117 362 133 378} {233 362 249 378} {83 560 99 576}
} { draw polycont {*}$rect }

# ----------------------------------------------------------------------------
# Middle band
# ----------------------------------------------------------------------------

# The inverter gates and the evaluation node lie either side of CLK, so
# dyn crosses under CLK on poly between the rings.

foreach rect {
    {110 279 140 309} {140 288 260 301} {260 279 290 309}
} { draw poly {*}$rect }

foreach rect {
    {117 286 133 302} {267 286 283 302}
} { draw polycont {*}$rect }

# ----------------------------------------------------------------------------
# Metal1
# ----------------------------------------------------------------------------

foreach rect {
    {83 111 99 581}
    {134 25 150 181}
    {185 80 201 181} {185 80 385 96} {369 80 385 147}
    {267 121 283 461}
    {318 121 334 181} {420 121 436 181} {318 165 436 181}
    {117 199 133 383}
    {165 199 181 383} {165 357 249 383}
    {301 199 317 270} {349 199 365 270} {397 199 413 270}
    {134 401 150 605} {216 401 232 605} {342 401 358 605}
    {68 270 99 318} {165 270 187 318} {301 270 323 318}
    {349 270 371 318} {397 270 419 318}
} { draw metal1 {*}$rect }

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

template::label_port Y   metal1 0.68 2.70 0.99 3.18 1 output signal
template::label_port A   metal1 3.97 2.70 4.19 3.18 2 input  signal
template::label_port B   metal1 3.49 2.70 3.71 3.18 3 input  signal
template::label_port C   metal1 3.01 2.70 3.23 3.18 4 input  signal
template::label_port CLK metal1 1.65 2.70 1.87 3.18 5 input  signal
mark dyn 267 270 283 318

template::set_properties 10
property generator cells/fuv_dmaj3_1/fuv_dmaj3_1.draw.tcl
save cells/fuv_dmaj3_1/fuv_dmaj3_1.mag
quit -noprompt
