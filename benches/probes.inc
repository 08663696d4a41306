* the whole analog top with its pins held for start-up, the core and vbe/r probes, and the
* nodesets of the running state; shared by the start-up and supply-dip benches, each of which
* brings its own supply source

* whole analog top, so pbias, pcas, ncas and pvbe carry their real loads
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* trim code 16, switches open, vc held by the reset switch
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
rchg chg 0 1k
rdis dis 0 1k
rrst rst vdd 1k
ccomp comp 0 3f

* current probe, a short copy of the mirror whose gate adds under 1% to pbias
xmprobe probe_s xtop.pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprobec probe xtop.pcas probe_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vcore probe probe_d 0
xmprobed probe_d probe_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbe/r probe, a short copy of p_vbe sized like the core probe
* its gate (0.12 pf at tt, -20 c) adds 0.4 % to the 31 pf of p_vbe and its copy
xmvprobe vprobe_s xtop.xvamp.pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmvprobec vprobe xtop.pcas vprobe_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vvbe vprobe vprobe_d 0
xmvprobed vprobe_d vprobe_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xcore.det)={vdd} v(xtop.xvamp.pvbe)={vdd-0.5}
