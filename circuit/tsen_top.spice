* tsen analog top level
.include tsen_core.spice
.include tsen_vamp.spice
.include tsen_r2.spice
.include tsen_steer.spice
.include tsen_cap.spice
.include tsen_comp.spice

.subckt tsen_top vdd vss trim0 trim1 trim2 trim3 trim4 chg dis rst vc comp
xcore vdd vss ve1 pbias pcas ncas ptat tsen_core
xvamp vdd vss ve1 pbias pcas ncas fb rtop vcopy tsen_vamp
xr2 vdd vss rtop fb trim0 trim1 trim2 trim3 trim4 tsen_r2
xsteer vdd vss pbias ptat vcopy chg dis rst vc tsen_steer
xcap vc vss tsen_cap
xcomp vdd vss pbias vc comp tsen_comp

* wire estimates
cwire_ve1 ve1 vss 20f
cwire_pbias pbias vss 60f
cwire_pcas pcas vss 40f
cwire_ncas ncas vss 40f
cwire_ptat ptat vss 10f
cwire_vcopy vcopy vss 30f
cwire_rtop rtop vss 10f
cwire_fb fb vss 20f
cwire_vc vc vss 30f
cwire_comp comp vss 10f
.ends tsen_top
