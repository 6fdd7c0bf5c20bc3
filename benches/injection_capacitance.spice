* Injection capacitance shared by the benches that inject

.control

* read Cinj as the whole capacitance from INJ into IN, wiring included
* IN and PRE are held at AC ground by the bench's hold capacitors, raised to 1 uF
* for this run alone. At 1 MHz, near the pulse's rise, the charge counted matches
* that of a current pulse into IN.
alter choldin = 1u
alter choldpre = 1u
alter @vinj[acmag] = 1
ac lin 1 1meg 1meg
let cinj = real(mean(imag(i(vholdin) / v(inj)) / (2 * pi * frequency)))
set cinj_f = "$&cinj"
let cinj_ff = cinj * 1e15
echo "cinj_ff = $&cinj_ff"
alter @vinj[acmag] = 0
alter choldin = 1e-21
alter choldpre = 1e-21
.endc
