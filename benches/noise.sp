tsen conversion noise, an estimate from .noise
.include ../circuit/tsen_top.spice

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
ccomp comp 0 3f

* vc held through a current sense. hsense is noiseless and gives 1 V per uA flowing
* from the block into vc, so the noise of sense is the current noise of the active source.
vvc vc_hold 0 dc 0.4 ac 1
vsense vc vc_hold dc 0
hsense sense 0 vsense 1e6

.control
set num_threads=1
set wr_singlescale
op
let trip = v(xtop.xcomp.vref)
let level = v(xtop.xcomp.vref) + 0.25
let supply = v(vdd)
set trip_level = "$&trip"
set mid_level = "$&level"
set high = "$&supply"
alter vvc dc = $mid_level
echo "vref $trip_level" > noise.txt
echo "vc $mid_level" >> noise.txt
echo "tclk 100e-9" >> noise.txt

* charge: ptat source into vc
alter vchg dc = $high
op
let current = i(vsense)
echo "iptat $&current" >> noise.txt
noise v(sense) vvc dec 10 1 1g
setplot previous
wrdata noise_charge.txt onoise_spectrum

* discharge: vbe/r sink from vc
alter vchg dc = 0
alter vdis dc = $high
op
let current = i(vsense)
echo "ivbe $&current" >> noise.txt
noise v(sense) vvc dec 10 1 1g
setplot previous
wrdata noise_discharge.txt onoise_spectrum

* comparator at its trip point with the switches open, noise at the first stage's output
* and its gain from vc, both from the same run
alter vdis dc = 0
alter vvc dc = $trip_level
op
noise v(xtop.xcomp.stage1) vvc dec 10 1 1g
setplot previous
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
ac lin 1 100k 100k
let cap_vc = abs(imag(i(vsense))) / (2 * pi * 100k)
echo "cap $&cap_vc" >> noise.txt
.endc
.end
