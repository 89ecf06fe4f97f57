tsuba output noise, follower at mid-supply
.include ../spice/tsuba.spice
.param fast_mode=1
* KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vsrc src 0 dc {vdd/2} ac 1
rsrc src in 1k
een enp 0 vdd 0 1
ren enp en 1k
efast fastp 0 vdd 0 {fast_mode}
rfast fastp fast 1k

xdut in out en fast vdd 0 tsuba
rload out mid 1k
cload out 0 200p

.noise v(out) vsrc dec 20 10 1meg 1

.control
* operating point from a ramped supply: Newton and gmin stepping can settle on states
* that no power-up reaches (the bias start-up and the release latch); the low-power output
* slews at a tenth of the fast rate, so its ramp and hold are longer
let fast_level = @efast[gain]
if fast_level > 0
  optran 0 0 0 100n 40u 20u
else
  optran 0 0 0 200n 100u 50u
end
set wr_singlescale
set wr_vecnames
set filetype = ascii

* squared densities, so that a negative contribution stays negative instead of turning nan
set sqrnoise
run

setplot noise1
let density = sqrt(onoise_spectrum)
wrdata noise.txt density

* meas does not work on a noise plot, so the figures are read at their indices in the
* 20-a-decade grid from 10 Hz, and are left undefined (a failed run) if the grid moves
let density_nv = density*1e9
if abs(frequency[40]/1e3 - 1) < 1e-6
  let noise_1k_nv = density_nv[40]
end
if abs(frequency[80]/1e5 - 1) < 1e-6
  let noise_100k_nv = density_nv[80]
end
let noise_uv_rms = sqrt(noise2.onoise_total)*1e6
print noise_1k_nv noise_100k_nv noise_uv_rms

setplot noise2
write noise_parts.raw
.endc
.end
