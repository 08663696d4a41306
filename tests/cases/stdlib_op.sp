analog top on the kit's standard binned models
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../../circuit/tsen_top.spice
.temp 27
.param vdd=1.8

vdd vdd 0 {vdd}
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

.nodeset v(xtop.pbias)={vdd-0.5} v(xtop.xcore.ng)=1.2 v(xtop.ncas)=1.3 v(xtop.pcas)={vdd-0.7} v(xtop.ve1)=0.7 v(xtop.xcore.det)={vdd} v(xtop.xvamp.pvbe)={vdd-0.5}

.control
set num_threads=1
op
* a nodeset on a net that has gone is only a warning, and reading the nets makes it an error
let nodeset_ng = v(xtop.xcore.ng)
let nodeset_det = v(xtop.xcore.det)
let ve1 = v(xtop.ve1)
echo ve1 = $&ve1
.endc
.end
