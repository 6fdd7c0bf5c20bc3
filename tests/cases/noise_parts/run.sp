noise contributor fixture
* Writes noise_devices.txt here: ngspice -b run.sp, run in this folder.
.include nokit/devices.spice
.include cells.spice
VDD vdd 0 1.8
VIN in_source 0 dc 0.5 ac 1
RIN in_source in 2k
RB1 vdd bias 200k
RB2 bias 0 100k
XA in out bias vdd 0 amp
.control
set num_threads=1
op
print v(out)
noise v(out) vin dec 10 1k 1g 1
print all > noise_devices.txt
.endc
.end
