sintrim noise at PRE and equivalent noise charge
.include benches/channel_env.spice
.include benches/set_threshold.spice
.control

* output noise at PRE; the default solver, because KLU breaks .noise
alter @vinj[acmag] = 1
op
noise v(xch.pre) vinj dec 20 1k 1g 1

* every source's integrated output noise, read before setplot leaves its plot
print all > noise_devices.txt
let onoise_total_uv = onoise_total * 1e6
echo "onoise_total_uv = $&onoise_total_uv"
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
