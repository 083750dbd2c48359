.subckt join_pair vdd vss inp outp outn bias
.ends
