* front end with vc held by a source
vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* code 16 on the trim pins
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

* switch controls through the controller's drive
vchg chg_drive 0 dc 0
vdis dis_drive 0 dc 0
vrst rst_drive 0 dc 0
rchg chg_drive chg 1k
rdis dis_drive dis 1k
rrst rst_drive rst 1k

* synchroniser input
ccomp comp 0 3f

vvc vc 0 dc 0.5 ac 1
