* Word-line driver: NAND2 then an inverter, on vdd
.subckt wl_driver wl_req wl_en wl vdd vss
* NAND2, wl_req controlling: with wl_req low the NMOS path is cut whatever wl_en floats to
XP0 wlb wl_req vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 wlb wl_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0 wlb wl_en wlx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 wlx wl_req vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, 32 access gates and 104 um of wire
* rise under 150 ps at ss
XP2 wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN2 wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends wl_driver
