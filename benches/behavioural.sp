* PROPEL behavioural delay-locked loop

* loop parameters
.param fref=500e6
.param d0=2e-9
.param kd=-1e-9
.param icp=100e-6
.param cfilter=1.5e-12
.param preset_error=0.1
.param cycles=60

.param tref={1 / fref}
.param tstart=1e-9
.param tstop={tstart + cycles * tref}
.param vpreset={0.85 + ((1 + preset_error) * tref - d0) / kd}
.param cnode=10e-15
.param width=0.1

* starved cell
* The drive is odd about the input's 0.9 V crossing, so the output crosses 0.9 V a fixed
* (0.9 + width ln 2) / slew later. The current scales that to one twelfth of D(vctrl).
.subckt cell in out vctrl
Bdrive 0 out I = {(0.9 + width * ln(2)) * 12 * cnode} / max({d0} + {kd} * (v(vctrl) - 0.85), 1e-10)
+ * (max(tanh((0.9 - v(in)) / {width}), 0) * tanh((1.8 - v(out)) / 0.02)
+ - max(tanh((v(in) - 0.9) / {width}), 0) * tanh(v(out) / 0.02))
Cnode out 0 {cnode}
.ends

* fixed inverter
.subckt inverter in out
Bdrive 0 out I = 100e-6 * (max(tanh((0.9 - v(in)) / 0.3), 0) * tanh((1.8 - v(out)) / 0.02)
+ - max(tanh((v(in) - 0.9) / 0.3), 0) * tanh(v(out) / 0.02))
Cnode out 0 {cnode}
.ends

* reference
Vref source 0 pulse(0 1.8 {tstart} 40p 40p {tref / 2 - 40p} {tref})
Rref source ref 100
Cref ref 0 10f
Xrefbuf ref lout inverter
Xcell0 lout lin vctrl cell

* line
Xcell1 lin t1 vctrl cell
Xcell2 t1 t2 vctrl cell
Xcell3 t2 t3 vctrl cell
Xcell4 t3 t4 vctrl cell
Xcell5 t4 t5 vctrl cell
Xcell6 t5 t6 vctrl cell
Xcell7 t6 t7 vctrl cell
Xcell8 t7 t8 vctrl cell
Xcell9 t8 t9 vctrl cell
Xcell10 t9 t10 vctrl cell
Xcell11 t10 t11 vctrl cell
Xcell12 t11 t12 vctrl cell

* pfd
* The reference flop is armed by the first falling edge of lin, so the first rising edge is discarded and
* each later one is compared with the t12 edge launched a period before it.
Aadc [lin t12] [lind t12d] adc
Ahigh high pullup
Ainv lind linb inverter_d
Aarm high linb null null armed null flop
Agate [lind armed] refd and_d
Aup high refd null reset up null flop
Adn high t12d null reset dn null flop
Areset [up dn] reset reset_and
Adac [up dn] [upa dna] dac

* every digital delay is set, since the defaults are 1 ns
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup
.model inverter_d d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_d d_and(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model reset_and d_and(rise_delay=150e-12 fall_delay=10e-12)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)

* pump, filter and preset
* The preset conductance holds vctrl until the reference starts and gives the node its DC path.
Bpump 0 vctrl I = {icp} * (v(upa) - v(dna)) / 1.8
Cfilter vctrl 0 {cfilter}
Bpreset 0 vctrl I = 1e-3 * ({vpreset} - v(vctrl)) * (time < {tstart} ? 1 : 0)

* the line's resting levels, since the cells' rail limiters are flat at 0 V and leave the first guess singular
.nodeset v(lout)=1.8 v(lin)=0 v(t1)=1.8 v(t2)=0 v(t3)=1.8 v(t4)=0 v(t5)=1.8 v(t6)=0
+ v(t7)=1.8 v(t8)=0 v(t9)=1.8 v(t10)=0 v(t11)=1.8 v(t12)=0

* reltol is tightened because the edges otherwise move by a few ps with the step
.options method=trap reltol=1e-4
.tran 10p {tstop} 0 10p

.control
set num_threads=1
run
wrdata behavioural.txt v(lin) v(t12)
.endc

.end
