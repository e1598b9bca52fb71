* oleslope integrator RC
.subckt oleslope_rc VSS X INN OUT

* R_int, 4.57 MOhm in four segments
* Narrowest xhigh_po keeps the 2285 squares short. Four segments spread
* the poly-to-substrate capacitance along the body as it is drawn.
XR1 X  R1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=154.9
XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=154.9
XR3 R2 R3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=154.9
XR4 R3 INN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=154.9

* C_int, 20 pF as four 50 um squares, top plate on INN
XC1 INN OUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC2 INN OUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC3 INN OUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XC4 INN OUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* wire loads
* The met3 bottom plate of 10000 um2 sits on OUT, about 0.3 pF to substrate.
Cw_out OUT VSS 350f
Cw_inn INN VSS 15f
Cw_x X VSS 10f
.ends oleslope_rc
