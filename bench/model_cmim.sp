model_cmim  Capacitance of one cap_cmim instance at the corner
* ----------------------------------------------------------------------------
* model_cmim.sp  Capacitance of one cap_cmim instance
* ----------------------------------------------------------------------------
* tools/model_bench.py writes model_cmim.inc beside this deck, with the
* corner's header and the w, l and m of one instance of the loop.

.param w = 14.9u
.param l = 14.9u
.param m = 1

.include model_cmim.inc

* The kit's cap_cmim has 55 mOhm in series, which moves the reading at
* 1 MHz by a few parts in a million.
vtop  top  0    dc 0 ac 1
xcap  top  0    cap_cmim w={w} l={l} m={m}

* print, not echo, so that numdgt gives the figure all its digits
.control
set num_threads=1
set numdgt=12
save i(vtop)
ac lin 1 1meg 1meg
let c_ff = 1e15*imag(-i(vtop))/(2*pi*real(frequency))
print c_ff
.endc
.end
