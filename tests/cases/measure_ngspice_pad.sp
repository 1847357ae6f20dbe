measure_ngspice_pad: 3 dB resistive T pad with input capacitance
* writes measure_ngspice_pad.s2p for the sparam post step's test (run here with ngspice -b)

* T pad for 3.0 dB at 50 ohm: series arms 50 (k-1)/(k+1), shunt leg 100 k/(k^2-1), k = 10^(3/20)
R1 p1 mid 8.55
R2 mid 0 141.9
R3 mid p2 8.55

* input capacitance, so that S11 rises across the band
C1 p1 0 0.2p

* 50 ohm ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

.control
set num_threads=1
sp lin 25 0.1g 10g
wrs2p measure_ngspice_pad.s2p
.endc
.end
