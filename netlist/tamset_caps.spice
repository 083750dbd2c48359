.subckt tamset_caps tp tn b1p b2p b1n b2n vss

* square units of 15.66 um, 0.50 pF at 2.0 fF/um2 and 0.56 pF at the high-cap corners
* placement, top row first: a and b are c1 and c2 of tp, c and d those of tn, x a dummy.
* the three units of each c1 have their centroid on the c2 unit of the same side.
* a half turn about the array centre maps a to c and b to d, so the tn side is routed
* as the tp side turned over, with the same lengths on the same layers.
*   x x x x x x
*   x a x x c x
*   x c b d a x
*   x a x x c x
*   x x x x x x

* c1, tp side
xc1p1 tp b1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1p2 tp b1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1p3 tp b1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* c2, tp side
xc2p1 tp b2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* c1, tn side
xc1n1 tn b1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1n2 tn b1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc1n3 tn b1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* c2, tn side
xc2n1 tn b2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* dummies
xdum1 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum2 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum3 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum4 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum5 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum6 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum7 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum8 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum9 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum10 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum11 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum12 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum13 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum14 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum15 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum16 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum17 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum18 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum19 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum20 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum21 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xdum22 vss vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends
