sub-dac sampling kT/C referred to the input, estimate from .noise
* the charge frozen on a top plate when phi1e opens is its units' capacitance
* times the top plate less the mean of their bottom plates, weighted by units.
* .noise in track mode gives that difference over all frequencies; ngspice has
* no periodic noise analysis, so this is an estimate

vdd vdda 0 {vdd}

* references behind 5 ohm
vrp vrefp_s 0 1.3
rrp vrefp_s vrefp 5
vrn vrefn_s 0 0.5
rrn vrefn_s vrefn 5
vcm vcm_s 0 0.9
rcm vcm_s vcm 5
xdref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xdcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12

* input at vcm; the source's own noise is not the converter's
vinp vinp_s 0 dc 0.9 ac 0.5
vinn vinn_s 0 dc 0.9 ac -0.5
rip vinp_s vinp 50 noisy=0
rin vinn_s vinn 50 noisy=0

* track: phi1 and phi1e high, phi2 low
vp1 phi1 0 {vdd}
vp1e phi1e 0 {vdd}
vp2 phi2 0 0
vpn pn 0 0
vts test 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* the gate boosters hold their charge on capacitors, which an operating point
* leaves undefined, so their gates are set through silent 1 gohm resistors to
* vcm + 0.85 vdda, where they sit in track mode
vboost boost 0 {0.9 + 0.85*vdd}
rboost_ma xsub_dac.gma boost 1g noisy=0
rboost_mb xsub_dac.gmb boost 1g noisy=0
rboost_sa xsub_dac.gsa boost 1g noisy=0
rboost_sb xsub_dac.gsb boost 1g noisy=0

xbias vdda 0 nbias pbias vcmi vcmo bias
xsub_dac vdda 0 vinp vinn vrefp vrefn vcm vcmi phi1 phi1e phi2 t0 t1 t2 t3 t4 t5 pn test resp resn sub_dac
xra vdda 0 resp resn outp outn nbias vcmo residue_amp
cop outp 0 1.6p
con outn 0 1.6p

* top plate less the unit-weighted bottom plates, a side each and differential:
* six thermometer elements of two units, the pn unit and three units at vcm
bsample_a charge_a 0 v=v(resp) - (2*(v(xsub_dac.xe0.ba) + v(xsub_dac.xe1.ba) + v(xsub_dac.xe2.ba)
+ + v(xsub_dac.xe3.ba) + v(xsub_dac.xe4.ba) + v(xsub_dac.xe5.ba)) + v(xsub_dac.xep.ba) + 3*v(xsub_dac.xez.ba))/16
bsample_b charge_b 0 v=v(resn) - (2*(v(xsub_dac.xe0.bb) + v(xsub_dac.xe1.bb) + v(xsub_dac.xe2.bb)
+ + v(xsub_dac.xe3.bb) + v(xsub_dac.xe4.bb) + v(xsub_dac.xe5.bb)) + v(xsub_dac.xep.bb) + 3*v(xsub_dac.xez.bb))/16

* temperature as a node voltage, for the check below
btemperature kelvin 0 v=temper+273.15

.options sparse

.control
set num_threads=1
op
let kelvin = v(kelvin)
save all
noise v(charge_a,charge_b) vinp dec 20 1k 100g
setplot noise2
let ktc_uv = onoise_total*1e6
* capacitance a side that kT/C would give for this noise, a check on the array
let equivalent_pf = 2*1.380649e-23*op1.kelvin/onoise_total^2*1e12
echo "sampling_equivalent_pf = $&equivalent_pf"
echo "sampling_ktc_uv = $&ktc_uv"
.endc
.end
