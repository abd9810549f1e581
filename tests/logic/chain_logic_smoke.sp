chain_logic through d_cosim, edges of one frame and the conversion record

* run in build/logic/smoke; ngspice lowers the case of the sim_args path
.param vdd=1.8

* clock crosses vdd/2 at 2.5 ns + 5k ns, reset released at 20.1 ns
vclk clk_source 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_source rst_n 50

* decision high through frames 0, 2, 4 and t2 high through frames 0, 1, 4, 5
vdec decision_source 0 pulse(0 {vdd} 30n 100p 100p 99.9n 200n)
rdec decision_source decision 50
vt2 t2_source 0 pulse(0 {vdd} 30n 100p 100p 199.9n 400n)
rt2 t2_source t2 50
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
cin clk 0 10f
cinr rst_n 0 10f
cind decision 0 10f
cint2 t2 0 10f

ain [clk rst_n decision t5 t4 t3 t2 t1 t0]
+ [d_clk d_rst_n d_decision d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

alogic [d_clk d_rst_n d_decision d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_phi1 d_phi1e d_phi2 d_pn d_sar_sample d_sar_rst d_sar_clk
+  d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+  d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["../chain_logic.vvp"] delay=10p

aout [d_phi1 d_phi1e d_phi2 d_pn d_sar_sample d_sar_rst d_sar_clk
+  d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+  d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0]
+ [phi1 phi1e phi2 pn sar_sample sar_rst sar_clk
+  up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save clk phi1 phi1e phi2 pn sar_sample sar_rst sar_clk up7 dn7 up0 dn0
* adc_bridge samples at the analog time points, so the step bounds the edge error
tran 10p 1.25u

* frame 4 converts with the decision high, frame 5 with it low
meas tran frame when v(phi1)=0.9 rise=5
let window = frame - 1n
meas tran next_frame when v(phi1)=0.9 rise=6
meas tran clock when v(clk)=0.9 rise=1 td=$&window
meas tran phi1_fall when v(phi1)=0.9 fall=1 td=$&window
meas tran phi1e_rise when v(phi1e)=0.9 rise=1 td=$&window
meas tran phi1e_fall when v(phi1e)=0.9 fall=1 td=$&window
meas tran phi2_rise when v(phi2)=0.9 rise=1 td=$&window
meas tran phi2_fall when v(phi2)=0.9 fall=1 td=$&window
meas tran sample_rise when v(sar_sample)=0.9 rise=1 td=$&window
meas tran sample_fall when v(sar_sample)=0.9 fall=1 td=$&window
meas tran reset_rise when v(sar_rst)=0.9 rise=1 td=$&window
meas tran reset_fall when v(sar_rst)=0.9 fall=1 td=$&window
meas tran first_strobe when v(sar_clk)=0.9 rise=1 td=$&window
meas tran last_strobe when v(sar_clk)=0.9 rise=9 td=$&window
meas tran last_strobe_fall when v(sar_clk)=0.9 fall=9 td=$&window
meas tran next_strobe when v(sar_clk)=0.9 rise=10 td=$&window
meas tran msb_down when v(dn7)=0.9 rise=1 td=$&window
meas tran lsb_down when v(dn0)=0.9 rise=1 td=$&window
meas tran groups_clear when v(dn7)=0.9 fall=1 td=$&window
meas tran msb_up when v(up7)=0.9 rise=1 td=$&next_frame
meas tran up_hold max v(up7) from=$&frame to=$&next_frame

* offsets from the frame start, in ns, against the sequencing table
* a failed measure leaves its entry far off, so it counts as an error
let measured = 0 * vector(19) - 1000
let expected = vector(19)
let measured[0] = (frame - clock) * 1e9
let expected[0] = 0.16
let measured[1] = (next_frame - frame) * 1e9
let expected[1] = 100
let measured[2] = (phi1_fall - frame) * 1e9
let expected[2] = 47.5
let measured[3] = (phi1e_rise - frame) * 1e9
let expected[3] = 0
let measured[4] = (phi1e_fall - frame) * 1e9
let expected[4] = 45
let measured[5] = (phi2_rise - frame) * 1e9
let expected[5] = 50
let measured[6] = (phi2_fall - frame) * 1e9
let expected[6] = 95
let measured[7] = (sample_rise - frame) * 1e9
let expected[7] = 50
let measured[8] = (sample_fall - frame) * 1e9
let expected[8] = 95
let measured[9] = (reset_rise - frame) * 1e9
let expected[9] = 45
let measured[10] = (reset_fall - frame) * 1e9
let expected[10] = 50
let measured[11] = (first_strobe - frame) * 1e9
let expected[11] = 0
let measured[12] = (last_strobe - frame) * 1e9
let expected[12] = 40
let measured[13] = (last_strobe_fall - frame) * 1e9
let expected[13] = 42.5
let measured[14] = (next_strobe - frame) * 1e9
let expected[14] = 100
let measured[15] = (msb_down - frame) * 1e9
let expected[15] = 2.5
let measured[16] = (lsb_down - frame) * 1e9
let expected[16] = 37.5
let measured[17] = (groups_clear - frame) * 1e9
let expected[17] = 47.5
let measured[18] = (msb_up - next_frame) * 1e9
let expected[18] = 2.5

let errors = 0
let index = 0
while index < 19
  if abs(measured[index] - expected[index]) > 0.02
    let seen = measured[index]
    let wanted = expected[index]
    echo "edge $&index at $&seen ns, expected $&wanted ns"
    let errors = errors + 1
  end
  let index = index + 1
end
if up_hold > 0.09
  echo "up7 moved in a frame converted with the decision high"
  let errors = errors + 1
end
echo "edge_errors = $&errors"
if errors > 0
  quit 1
end
quit 0
.endc
.end
