.subckt lf vctrl vss
* one plate of 17.08 um square, about 0.6 pF, which with about 0.1 pF of gates on vctrl sets the loop bandwidth
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=17.08 L=17.08
.ends lf
