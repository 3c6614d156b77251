* tian_toy: Tian probe on a two-stage loop of known gain
* T = 50/((1 + jf/1 MHz)(1 + jf/100 MHz)) with the probe's both sides loaded (500 ohm || 3.18 pF
* driving 1 kohm), so the exact answer is a 45.50 MHz crossover and 66.79 degrees of margin.
.param gm1=10m r1=10k c1={1/(2*3.141592653589793*1e6*r1)}
.param gm2=1m r2=1k rin=1k c2={1/(2*3.141592653589793*1e8*500)}

* sense side, the loop's input load
rin sense 0 {rin}

* first stage, inverting, pole at 1 MHz
g1 n1 0 sense 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}

* second stage, output impedance r2 || c2
g2 0 drive n1 0 {gm2}
r2 drive 0 {r2}
c2 drive 0 {c2}

* Tian probe
vprobe drive break dc 0 ac 0
iprobe 0 break dc 0 ac 0
vsense break sense dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
alter @vprobe[acmag] = 1
ac dec 10 1e3 1e10
let v_drive = v(drive)
let v_sense = v(break)
let i_drive = i(vprobe)
let i_sense = i(vsense)
wrdata toy_voltage.txt v_drive v_sense i_drive i_sense
alter @vprobe[acmag] = 0

* current injection
alter @iprobe[acmag] = 1
ac dec 10 1e3 1e10
let v_drive = v(drive)
let v_sense = v(break)
let i_drive = i(vprobe)
let i_sense = i(vsense)
wrdata toy_current.txt v_drive v_sense i_drive i_sense
.endc
.end
