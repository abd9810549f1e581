.subckt bias vdda vssa nbias pbias vcmi vcmo

* beta multiplier, K = 4
* reference device: the residue amplifier pair, sinks and vcmi diode copy its current density
xref nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
* K = 4 as separate units of the reference device
xk1 pbias nbias ndeg vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xk2 pbias nbias ndeg vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xk3 pbias nbias ndeg vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
xk4 pbias nbias ndeg vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
* 7.5 kOhm: 22 uA and gm/Id of 4.8 in the reference at tt, 8 at ss_cold
xrb ndeg vssa vssa sky130_fd_pr__res_high_po w=1.41 l=31.36
* wide and long: pmos Vth is near 1 V, so the nmos drains keep saturation at 1.71 V
xpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpm nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* start-up
* weak pull-up, 0.4 to 0.8 uA, lifts the start node while the core is off
xsup start vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
* strong pull-down from nbias holds the injector gate at a few mV once the core runs
xsdn start nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* injector pulls pbias down until the core conducts
xsinj pbias start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* vcmi
* copy of the core current
xpv vcmi pbias vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* diode at the pair density with its source raised like the pair, so the body effect matches
xnv vcmi vcmi nvs vssa sky130_fd_pr__nfet_01v8 w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98
* 11 kOhm: tail headroom of 0.26 V at tt, 0.19 V at ss_cold
xrv nvs vssa vssa sky130_fd_pr__res_high_po w=1.41 l=46.56

* vcmo
* divider onto a diode: 1.11 to 1.17 V over the corners at 8 uA
xrot vdda vcmo vssa sky130_fd_pr__res_high_po w=0.35 l=79.34
xrob vcmo nos vssa sky130_fd_pr__res_high_po w=0.35 l=32.17
xno nos nos vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78
.ends
