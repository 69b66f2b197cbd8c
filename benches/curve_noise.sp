* TYRAFE input noise density, gain-20 range
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuit/tyrafe.sp

vsupply supply 0 {vdd}
vstim stim bridge_mid dc 0 ac 1
vrange range_level 0 1
vpd pd_level 0 0
vchop chop_level 0 0
vtrack track 0 1
xbed supply bridge_mid stim range_level pd_level chop_level track sample
+ vdd vss vddo vsso inp vref iref range pd chop out tyrafe_testbed
xdut vdd vss vddo vsso inp vref iref range pd chop out tyrafe

.control
set num_threads=1

* Refer the output noise to the bridge, 1 Hz to 10 kHz
noise v(out) vstim dec 20 1 10k

* Read the density at 10 Hz, 1 kHz and 10 kHz
* meas does not take a noise plot, so the points are indexed on the 20-per-decade grid from 1 Hz.
setplot noise1
let density_nv = 1e9 * inoise_spectrum
let density_10hz_nv = density_nv[20]
let density_1khz_nv = density_nv[60]
let density_10khz_nv = density_nv[80]
print density_10hz_nv density_1khz_nv density_10khz_nv

* Write the density for the plot
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density_nv

* Integrate over the band, on-gate channel noise as the kit gives it
setplot noise2
let input_noise_kit_uvrms = 1e6 * inoise_total
print input_noise_kit_uvrms
.endc
.end
