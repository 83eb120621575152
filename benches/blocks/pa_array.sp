pa_array collector capacitance at 6 mA

* SUPPLY, CHOKE AND PROBE
vsupply supply 0 {vcc}
vsense supply feed 0
lchoke feed c 1
iprobe 0 c dc 0 ac 1

* BIAS LOOP
* The loop sets the base for 6 mA at DC. Its filter pole sits far below the
* probe frequency, so the base is at AC ground.
bloop loop 0 v = 0.85 + 1e5*(6e-3 - i(vsense))
rfilter loop filtered 1meg
cfilter filtered 0 1
ebase b 0 filtered 0 1

xarray c b 0 0 pa_array

.control
op
let ic_ma = 1e3*i(vsense)
let vbe = v(b)
echo "ic_ma = $&ic_ma"
echo "vbe_v = $&vbe"
ac lin 1 27e9 27e9
let y = 1/v(c)
let cc = 1e15*imag(y)/(2*pi*27e9)
let g = 1e3*real(y)
echo "c_collector_ff = $&cc"
echo "g_collector_ms = $&g"
.endc
.end
