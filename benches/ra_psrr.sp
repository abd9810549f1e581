residue amplifier differential supply rejection at 10 MHz, referred to the input

vdd vdda 0 dc {vdd} ac 0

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
vinp inp_s vcmi dc 0 ac 0.5
vinn inn_s vcmi dc 0 ac -0.5
rinp inp_s inp 50
rinn inn_s inn 50

xdut vdda 0 inp inn outp outn nbias vcmo residue_amp

* SAR array tracking: sample high, reset and all switch controls low
vsample sample_s 0 {vdd}
rsample sample_s sample 50
xsar vdda 0 outp outn vrefp vrefn vcm sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topp topn sar_cdac

.control
set num_threads=1
save v(outp) v(outn)

* differential gain
ac lin 1 10meg 10meg
let signal_gain = mag(v(outp) - v(outn))

* differential output per volt of ripple on vdda
alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac lin 1 10meg 10meg
let ripple_gain = mag(v(outp) - v(outn))

if ac1.signal_gain < 1
  echo "differential gain below 1 at 10 MHz"
  quit 1
end
let psrr = 20 * log10(ac1.signal_gain / ripple_gain)
echo "psrr_db = $&psrr"
.endc
.end
