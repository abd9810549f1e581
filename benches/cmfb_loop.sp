residue amplifier common-mode feedback loop gain, loop broken at the gate of the cmfb pair

vdd vdda 0 {vdd}

* references behind 5 ohm
vrefp vrefp_s 0 1.3
rrefp vrefp_s vrefp 5
vrefn vrefn_s 0 0.5
rrefn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5

xbias vdda 0 nbias pbias vcmi vcmo bias
* top-level decoupling of vcmi
cdec vcmi 0 10p

* inputs at vcmi through 50 ohm
rinp vcmi inp 50
rinn vcmi inn 50

xdut vdda 0 inp inn outp outn nbias vcmo residue_amp

* SAR array tracking: sample high, reset and all switch controls low
vsample sample_s 0 {vdd}
rsample sample_s sample 50
xsar vdda 0 outp outn vrefp vrefn vcm sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topp topn sar_cdac

* The loop is broken at the gate of the cmfb pair, the one device on the sense
* node cms. The cell keeps cms and that gate as one net, so the loop gain is the
* product of two ac runs at one operating point:
*  forward: cms forced through 1 F, return at the output common mode; the
*    100 kOhm sense resistors then load the outputs by about 3%;
*  sense: the loop closed (1 F taken out) and a common-mode current into the
*    outputs; v(cms) over the output common mode is the four 100 kOhm segments
*    a side with every capacitance on cms, the pair's gate among them.
* replicas of the amplifier's load and current-sense resistors give their value at the
* corner; the testbench reads currents as drops across the amplifier's own resistors
vrj rj 0 0.02
xrj rj 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.8
vrk rk 0 0.02
xrk rk 0 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
vrl rl 0 0.6
xrl1 rl rlm 0 sky130_fd_pr__res_high_po w=2.85 l=11.3
xrl2 rlm 0 0 sky130_fd_pr__res_high_po w=2.85 l=11.3

cbreak xdut.cms inject 1
vinject inject 0 dc 0 ac 1
* common-mode current for the sense run, off in the forward run
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
* injector and sink of each side; the sink is the driven device and its floor
let rj_ohm = 0.02 / -i(vrj)
let rk_ohm = 0.02 / -i(vrk)
let rl_ohm = 0.6 / -i(vrl)
let source_p = (v(vdda) - v(xdut.injp)) / rj_ohm
let source_n = (v(vdda) - v(xdut.injn)) / rj_ohm
let sink_p = v(xdut.sinkp) / rk_ohm
let sink_n = v(xdut.sinkn) / rk_ohm
let weaker = source_p
if source_n < weaker
  let weaker = source_n
end
if sink_p < weaker
  let weaker = sink_p
end
if sink_n < weaker
  let weaker = sink_n
end
let weaker_side_ua = weaker * 1e6
let injector_ua = (source_p + source_n) / 2 * 1e6
let sink_ua = (sink_p + sink_n) / 2 * 1e6
let output_cm = (v(outp) + v(outn)) / 2
let output_cm_error_mv = (output_cm - v(vcmo)) * 1e3
echo "injector_ua = $&injector_ua"
echo "sink_ua = $&sink_ua"
echo "weaker_side_ua = $&weaker_side_ua"
echo "output_cm_v = $&output_cm"
echo "output_cm_error_mv = $&output_cm_error_mv"

save v(outp) v(outn) v(xdut.cms)
* forward run: from the pair's gate to the output common mode
ac dec 20 1k 1g
let forward = -(v(outp) + v(outn)) / 2 / v(xdut.cms)
set forward_plot = $curplot
* sense run: from the output common mode to the pair's gate, loop closed
alter cbreak c = 1e-30
alter vinject acmag = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 1k 1g
let sense = v(xdut.cms) / ((v(outp) + v(outn)) / 2)
let loop = {$forward_plot}.forward * sense
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata cmfb_loop.txt loop_db loop_deg
.endc
.end
