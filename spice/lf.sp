.subckt lf vctrl vss
* four plates of 13.55 um square, 1.5 pF at 2 fF/um^2 with the 0.15 um edge growth
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13.55 L=13.55
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13.55 L=13.55
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13.55 L=13.55
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13.55 L=13.55
.ends lf
