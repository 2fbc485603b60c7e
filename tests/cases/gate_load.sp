* a block for the loop bench's gate loads: one input a, one output y, an inner stage and a kit cell
.subckt gl_block a en y vdd vss
Xin1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 $ input inverter, kept
Xin2 n1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xen n1 en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xout y n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Xr a n2 sky130_fd_pr__res_high_po_0p35 l=5
Cwire a vss 3f
Xstage n1 a y vdd vss gl_stage
Xflop a n1 vss vss vdd vdd q gl_cell
.ends gl_block

.subckt gl_stage i d o vdd vss
X1 o d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
X2 o i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
Cin d vss 1f
.ends gl_stage

.subckt gl_cell CLK D VGND VNB VPB VPWR Q
X17 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends gl_cell
