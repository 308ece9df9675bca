azuref output current noise
.include spice/azuref.spice
.include benches/tail_load.spice
.options method=gear reltol=1e-4

* supply through its source impedance, powered up for the settled state, with
* the ac value that .noise needs on the source its input noise is referred to
vsup vsrc 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsup vsrc vdd 10

* trim code 4
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 vdd 1k

* reference with its three loads
xdut vdd 0 trim0 trim1 trim2 out1 out2 out3 azuref
vmeas1 out1 load1 0
vmeas2 out2 load2 0
vmeas3 out3 load3 0
xload1 load1 0 azuref_tail_load
xload2 load2 0 azuref_tail_load
xload3 load3 0 azuref_tail_load

* Controlled sources add no noise in ngspice, so this 1 V/A copy of the
* current into load 1 turns the voltage noise at sense into its current noise.
hsense sense 0 vmeas1 1

* settled state, because a dead core is also a solution
.include benches/settled.spice
.include benches/powerup.spice

.control
op
.endc
.include benches/powerup_check.spice

.control
set wr_singlescale
set wr_vecnames

* sweep 0.1 Hz to 1 MHz at 20 points a decade, so 1 Hz and 100 Hz are points 20 and 60
noise v(sense) vsup dec 20 0.1 1meg

* Each noise run solves its own operating point. The load devices keep that
* solution after the run, so their drain currents show whether it is the
* working state, and a dead core ends the run with exit code 1 and no figures.
let iout = @m.xload1.xdiode.msky130_fd_pr__nfet_01v8[id] + @m.xload1.xtail.msky130_fd_pr__nfet_01v8[id]
if iout < 50n | iout > 150n
  echo "noise: the spectrum's operating point carries $&iout A into load 1, not the working state"
  quit 1
end

* write the spectrum
setplot noise1
if abs(frequency[20] - 1) > 1e-6 | abs(frequency[60] - 100) > 1e-6
  echo "noise: the spectrum grid misses 1 Hz or 100 Hz"
  quit 1
end
let i1_noise = onoise_spectrum
wrdata noise.dat i1_noise

* integrate over 0.5 to 100 Hz, on a 0.5 Hz grid that ends exactly at 100 Hz
noise v(sense) vsup lin 200 0.5 100
let iout_band = @m.xload1.xdiode.msky130_fd_pr__nfet_01v8[id] + @m.xload1.xtail.msky130_fd_pr__nfet_01v8[id]
if iout_band < 50n | iout_band > 150n
  echo "noise: the band's operating point carries $&iout_band A into load 1, not the working state"
  quit 1
end
let rms = onoise_total

* print the figures
let band_iout_na = iout_band*1e9
let noise_rms_pa = rms*1e12
let noise_rms_ppm = rms/iout_band*1e6
let noise_1hz_fa = noise1.onoise_spectrum[20]*1e15
let noise_100hz_fa = noise1.onoise_spectrum[60]*1e15
echo "band_iout_na = $&band_iout_na"
echo "noise_rms_pa = $&noise_rms_pa"
echo "noise_rms_ppm = $&noise_rms_ppm"
echo "noise_1hz_fa = $&noise_1hz_fa"
echo "noise_100hz_fa = $&noise_100hz_fa"
.endc
.end
