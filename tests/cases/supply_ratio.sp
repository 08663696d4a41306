front-end ratio at one supply, dc
* ngspice -b with the kit's tt models included ahead, .temp 27 and .param vdd set
vdd vdd 0 {vdd}
xcore vdd 0 ve1 pbias pcas ncas tsen_core
xvamp vdd 0 ve1 pbias pcas ncas fb rtop pvbe tsen_vamp
xr2 vdd 0 rtop fb trim0 trim1 trim2 trim3 trim4 tsen_r2
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* ptat copy and vbe/r copy, each with its cascode on pcas as in tsen_steer
xmptat ptat_s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmptatc ptat pcas ptat_s vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
vptat ptat 0 0.6
xmvcopy vcopy_s pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6
xmvcopyc vcopy pcas vcopy_s vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6
vvcopy vcopy 0 0.6

.nodeset v(pbias)={vdd-0.55} v(xcore.ng)=1.2 v(ncas)=1.3 v(pcas)={vdd-0.7} v(ve1)=0.7 v(pvbe)={vdd-0.55}

.control
set num_threads=1
op
let iptat_ua = i(vptat) * 1e6
let ivbe_ua = i(vvcopy) * 1e6
let count = 256 * iptat_ua / ivbe_ua
echo iptat_ua = $&iptat_ua
echo ivbe_ua = $&ivbe_ua
echo count = $&count
.endc
.end
