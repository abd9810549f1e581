sar comparator decision time for half a sar lsb, both signs
.include $ROOT/cells/sar_comparator.spice

* supply
Vdd vdda 0 {vdd}

* inputs at 1.15 V common mode, +1.5 mV into x1 and -1.5 mV into x2
Vp1 p1_source 0 1.15075
Vn1 n1_source 0 1.14925
Vp2 p2_source 0 1.14925
Vn2 n2_source 0 1.15075

* array top plates, 1.2 pF a side behind the sampling switch
Rp1 p1_source inp1 1k
Rn1 n1_source inn1 1k
Rp2 p2_source inp2 1k
Rn2 n2_source inn2 1k
Xcp1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xcn1 inn1 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xcp2 inp2 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xcn2 inn2 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* 200 MHz clock, evaluate for the first 2.5 ns, 100 ps edges
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Rclk clk_source clk 50

X1 vdda 0 inp1 inn1 clk outp1 outn1 sar_comparator
X2 vdda 0 inp2 inn2 clk outp2 outn2 sar_comparator

* logic input and wiring
Cp1 outp1 0 10f
Cn1 outn1 0 10f
Cp2 outp2 0 10f
Cn2 outn2 0 10f

* each latch starts holding the decision opposite to its input
.ic v(x1.q)=0 v(x1.qb)=1.7 v(x2.q)=1.7 v(x2.qb)=0

.control
set num_threads=1
save vdda clk outp1 outn1 outp2 outn2
tran 10p 11n
let supply = v(vdda)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
meas tran positive trig v(clk) val=$&half rise=1 targ v(outp1) val=$&half rise=1
meas tran negative trig v(clk) val=$&half rise=1 targ v(outn2) val=$&half rise=1
* held from 2 ns after the first clock edge to the end
let settled = 1n + 100p + 2n
meas tran outp1_low min v(outp1) from=$&settled to=11n
meas tran outn1_high max v(outn1) from=$&settled to=11n
meas tran outp2_high max v(outp2) from=$&settled to=11n
meas tran outn2_low min v(outn2) from=$&settled to=11n

* both decisions must follow the clock and hold through reset and the next evaluation
let after_clock = (positive gt 0) and (negative gt 0)
let holds = (outp1_low gt high) and (outn1_high lt low) and (outp2_high lt low) and (outn2_low gt high)
if after_clock and holds
  let decision_ns = max(positive, negative)*1e9
  echo "decision_ns = $&decision_ns"
else
  echo "no decision time: a decision came early or was lost"
end
.endc
.end
