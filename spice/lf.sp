.subckt lf vctrl vss
* one plate of 13.55 um square, about 0.39 pF, which with about 0.06 pF of gates on vctrl sets the loop bandwidth
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=13.55 L=13.55
.ends lf
