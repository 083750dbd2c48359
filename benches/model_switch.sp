tamset model switch on-resistance in the amplifying phase, from 0.55 to 1.25 V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vsup vdd 0 {vdd}
vsig sig 0 0.9

* phase 2 gates: the c1 bottom plates together and c2 to the output
vdmid bmid sig 0.01
vdfb bfb sig 0.01
xphase2 vdd 0 sig sig sig sig sig bmid bfb sig sig sig sig 0 vdd 0 vdd vdd 0 tamset_switches

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vsig 0.55 1.25 0.01
let r_middle = -0.01/i(vdmid)
let r_feedback = -0.01/i(vdfb)
wrdata switch.dat r_middle r_feedback
.endc
.end
