LNA S-parameters with FN1 and FN2 open

* Fine pins open
* Nothing outside the IP reaches FN1 and FN2, so their pull-downs alone must
* hold them at 0. Each code of the specification is applied with FN at 0.
.control
set fine_pins_open
set sp_codes = ( "110110" "110000" "110010" "000110" "010110" "000000" "010010" "100000" "100010" "000100" "010100" "100100" "110100" "100110" )
.endc

.include ../netlist/lna.spice
.include sp_body.inc

.end
