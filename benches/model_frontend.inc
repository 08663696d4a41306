* front end for the model's block sweeps, vc held by a source
.option klu
vsup vdd 0 {vdd}
xtop vdd 0 trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp tsen_top

* trim pins driven, so that a sweep can step the code
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {vdd}

* switch controls through the controller's drive
vchg chg_drive 0 dc 0
vdis dis_drive 0 dc 0
vrst rst_drive 0 dc 0
rchg chg_drive chg 1k
rdis dis_drive dis 1k
rrst rst_drive rst 1k

* synchroniser input
ccomp comp 0 3f

vvc vc 0 dc 0.4 ac 1
