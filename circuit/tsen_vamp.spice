.subckt tsen_vamp vdd vss ve1 pbias pcas ncas fb rtop vcopy

* input pair, n-well on the common source
xmtail cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin1 f1 fb cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 f2 ve1 cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink bias
xmref rp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmrefc nbias pcas rp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folded branches
xmsink1 f1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsink2 f2 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfc1 x1 ncas f1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfc2 pvbe ncas f2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load uncascoded, so that pvbe reaches vdd - 0.2 v at ff and 110 c
xml1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml2 pvbe x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output device and its copy into the sink mirror, interleaved abbaabba with their cascodes
* beside them. Their gates on pvbe are the dominant pole. Fingers of w 80 as in the core
* mirror, under the kit's largest bin.
xmvbe_0 vbe_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvbe_1 vbe_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvbe_2 vbe_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvbe_3 vbe_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvbec_0 rtop pcas vbe_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvbec_1 rtop pcas vbe_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcp_0 vcopy_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcp_1 vcopy_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcp_2 vcopy_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcp_3 vcopy_drain pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcpc_0 vcopy pcas vcopy_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvcpc_1 vcopy pcas vcopy_drain vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

* dominant pole
* 7.3 pf on pvbe at tt, beside the 30 pf of gate, lowers the crossover away from the mirror
* pole at x1 (two load gates of w 10 l 10 on a few tens of na). The bottom plates sit on
* vdd, so that pvbe sees no plate-to-substrate capacitance and follows vdd.
xcpvbe_0 pvbe vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpvbe_1 pvbe vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpvbe_2 pvbe vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpvbe_3 pvbe vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pvbe start-up
* while the output current is below about a third of the core current, as xmvs against xmvr
* sets it, the kick pulls pvbe down.
* The amplifier alone slews pvbe from vdd at a few mv/us. The kick's source hangs on nbias,
* so it waits for the core: fired on a slow ramp before the core runs, it drove pvbe to vss,
* and the amplifier's tail current then took hundreds of microseconds to lift the gates of
* p_vbe and its copy.
xmvs vbe_sense pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmvsc vbe_detect pcas vbe_sense vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvr vbe_detect nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvi1p vbe_kick vbe_detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvi1n vbe_kick vbe_detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvk pvbe vbe_kick vbe_kick_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* short and wide, so that its current follows the core's. With the mim on pvbe, w 20 and an
* xmvk of l 8 slewed pvbe at 33 mv/us at slow_cold, -20 c, and the branch was 1.5 % off 50 us
* after a 10 us supply ramp; w 40 and l 4 slewed it in about 9 us on the schematic.
xmvkg vbe_kick_source nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends tsen_vamp
