sub-adc outer thresholds against the input common mode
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
save vdda t0 t5

* 9-step bisections over +-128 mV (0.5 mV) of the t5 and t0 thresholds at
* input common modes of 0.9, 0.85 and 0.95 V
let steps = 9
let commons = vector(3)
let commons[0] = 0.9
let commons[1] = 0.85
let commons[2] = 0.95
let thresholds = vector(6)
let low = 0
let high = 0
let level = 0
let step = 0
let seen = 1
let comparator = 0
let common = 0
let centre = 0
let highs = 0
let lows = 0
let search = 0
while const.search < 6
  let const.comparator = floor(const.search/3)
  let const.common = const.commons[const.search - 3*const.comparator]
  let const.centre = 0.5 - const.comparator
  let const.low = const.centre - 0.128
  let const.high = const.centre + 0.128
  let const.highs = 0
  let const.lows = 0
  let const.step = 0
  while const.step < const.steps
    let const.level = (const.low + const.high)/2
    alter vinp dc = const.common + const.level/2
    alter vinn dc = const.common - const.level/2
    tran 25p 4n
    let half = v(vdda)[0]/2
    if const.comparator = 0
      let decision = v(t5)[length(v(t5))-1] gt half
    else
      let decision = v(t0)[length(v(t0))-1] gt half
    end
    if decision
      let const.high = const.level
      let const.highs = const.highs + 1
    else
      let const.low = const.level
      let const.lows = const.lows + 1
    end
    let const.step = const.step + 1
  end
  let const.thresholds[const.search] = (const.low + const.high)/2
  if const.highs = 0
    let const.seen = 0
  end
  if const.lows = 0
    let const.seen = 0
  end
  let const.search = const.search + 1
end

setplot const
let outer_low_mv = 1000*(thresholds[1] - thresholds[0])
let outer_high_mv = 1000*(thresholds[2] - thresholds[0])
let lower_low_mv = 1000*(thresholds[4] - thresholds[3])
let lower_high_mv = 1000*(thresholds[5] - thresholds[3])
* a comparator that gave one decision only in a search has no threshold
if seen
  let worst = max(max(abs(outer_low_mv), abs(outer_high_mv)), max(abs(lower_low_mv), abs(lower_high_mv)))
  echo "cm_shift_t5_low_mv = $&outer_low_mv"
  echo "cm_shift_t5_high_mv = $&outer_high_mv"
  echo "cm_shift_t0_low_mv = $&lower_low_mv"
  echo "cm_shift_t0_high_mv = $&lower_high_mv"
  echo "cm_shift_mv = $&worst"
else
  echo "no threshold shift: a search saw one decision only"
end
.endc
.end
