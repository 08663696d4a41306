front-end ratio at one supply, dc
* ngspice -b with the kit's tt models included ahead, .temp 27 and .param vdd set
vdd vdd 0 {vdd}
xcore vdd 0 ve1 pbias pcas ncas ptat tsen_core
xvamp vdd 0 ve1 pbias pcas ncas fb rtop vcopy tsen_vamp
xr2 vdd 0 rtop fb trim0 trim1 trim2 trim3 trim4 tsen_r2
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* the cascoded outputs of the ptat copy in tsen_core and the vbe/r copy in tsen_vamp
vptat ptat 0 0.6
vvcopy vcopy 0 0.6

.nodeset v(pbias)={vdd-0.55} v(xcore.ng)=1.2 v(ncas)=1.3 v(pcas)={vdd-0.7} v(ve1)=0.7 v(xvamp.pvbe)={vdd-0.55}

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
