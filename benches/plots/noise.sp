* abewake follower noise for the datasheet, from .noise at the active operating point
.param vin=1.0

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vin vin 0 dc {vin} ac 1
Rin vin inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

xdut vdd 0 inp out out ibsrc pd abewake
Cload out 0 5p

.control
set num_threads=1

* output spectrum, with every source's integrated share listed
noise v(out) Vin dec 20 0.1 100meg 1
let out_noise_total_uv = onoise_total * 1e6
print out_noise_total_uv
print all > noise_sources.txt
setplot noise1
let freq_hz = real(frequency)
setscale freq_hz
wrdata noise_density.dat onoise_spectrum

* ECG band
noise v(out) Vin dec 50 0.5 150
let out_noise_ecg_uv = onoise_total * 1e6
print out_noise_ecg_uv

* 1 Hz to 1 MHz
noise v(out) Vin dec 20 1 1meg
let out_noise_1m_uv = onoise_total * 1e6
print out_noise_1m_uv
.endc
.end
