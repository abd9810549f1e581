sub-adc offset of the +5Vref/8 and +Vref/8 comparators, found by bisection on the input
.include $ROOT/cells/sub_adc.spice

* supply and references
Vdd vdda 0 {vdd}
Vrefp refp_source 0 1.3
Rrefp refp_source vrefp 5
Vrefn refn_source 0 0.5
Rrefn refn_source vrefn 5
* reference decoupling of the top level
Cref vrefp vrefn 20p

* input around vcm, each side behind 50 ohm, set by the search
Vinp inp_source 0 dc 1.15
Rinp inp_source vinp 50
Vinn inn_source 0 dc 0.65
Rinn inn_source vinn 50

* strobe falls at 1 ns
Vstrobe strobe_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rstrobe strobe_source strobe 50
Vtest test 0 0

Xdut vdda 0 vinp vinn vrefp vrefn strobe test t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sub_adc

* sub-dac switch drivers and the logic's input bridge
Ct0 t0 0 25f
Ct1 t1 0 25f
Ct2 t2 0 25f
Ct3 t3 0 25f
Ct4 t4 0 25f
Ct5 t5 0 25f
Ctb0 tb0 0 20f
Ctb1 tb1 0 20f
Ctb2 tb2 0 20f
Ctb3 tb3 0 20f
Ctb4 tb4 0 20f
Ctb5 tb5 0 20f

* holding latches start low, so a comparator that never fires reads low
.ic v(xdut.q0)=0 v(xdut.qb0)=1.7 v(xdut.q1)=0 v(xdut.qb1)=1.7
.ic v(xdut.q2)=0 v(xdut.qb2)=1.7 v(xdut.q3)=0 v(xdut.qb3)=1.7
.ic v(xdut.q4)=0 v(xdut.qb4)=1.7 v(xdut.q5)=0 v(xdut.qb5)=1.7

.control
set num_threads=1
save vdda strobe t3 t5 xdut.clk

* two bisections of 8 steps, 0.5 mV resolution over +-64 mV: the outer
* comparator (t5) about 500 mV and the inner one (t3) about 100 mV
let steps = 8
let centres = vector(2)
let centres[0] = 0.5
let centres[1] = 0.1
let outer_inputs = vector(steps)
let inner_inputs = vector(steps)
let outer = vector(steps)
let inner = vector(steps)
let low = 0
let high = 0
let level = 0
let step = 0
let delay_ns = -1
let search = 0
while const.search < 2
  let const.low = const.centres[const.search] - 0.064
  let const.high = const.centres[const.search] + 0.064
  let const.step = 0
  while const.step < const.steps
    let const.level = (const.low + const.high)/2
    alter vinp dc = 0.9 + const.level/2
    alter vinn dc = 0.9 - const.level/2
    tran 25p 4n
    let half = v(vdda)[0]/2
    if const.step = 0
      if const.search = 0
        meas tran strobe_delay trig v(strobe) val=$&half fall=1 targ v(xdut.clk) val=$&half rise=1
        let const.delay_ns = strobe_delay*1e9
      end
    end
    if const.search = 0
      let decision = v(t5)[length(v(t5))-1] gt half
      let const.outer_inputs[const.step] = const.level
      let const.outer[const.step] = decision
    else
      let decision = v(t3)[length(v(t3))-1] gt half
      let const.inner_inputs[const.step] = const.level
      let const.inner[const.step] = decision
    end
    if decision
      let const.high = const.level
    else
      let const.low = const.level
    end
    let const.step = const.step + 1
  end
  let const.search = const.search + 1
end

setplot const
* a clock that never rose leaves no delay and no figure
if delay_ns > 0
  echo "strobe_delay_ns = $&delay_ns"
end
setscale outer_inputs
wrdata decisions_outer.txt outer
setscale inner_inputs
wrdata decisions_inner.txt inner
.endc
.end
