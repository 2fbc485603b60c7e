.subckt lf vctrl vss
* one plate of 17.7 um square, about 0.64 pF, which with about 0.1 pF of gates on vctrl sets the loop bandwidth
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=17.7 L=17.7
.ends lf
