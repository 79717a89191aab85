* start-up of the reference after a supply ramp and after power-down

* SUPPLIES
* 1 ms ramp from a source with 10 Ohm output resistance and 100 pF decoupling
Vsup sup 0 pwl(0 0 1m {vdd})
Rsup sup vdd 10
Cdec vdd 0 100p

* STIMULUS
* PD high from 4 ms to 14 ms, default codes DG = 2 and DH = 2
Vpd pdin 0 pwl(0 0 4m 0 4.000005m {vdd} 14m {vdd} 14.000005m 0)
Rpd pdin pd 50
Vdg0 dg0in 0 0
Vdg1 dg1in 0 {vdd}
Vdh0 dh0in 0 0
Vdh1 dh1in 0 {vdd}
Rdg0 dg0in dg0 50
Rdg1 dg1in dg1 50
Rdh0 dh0in dh0 50
Rdh1 dh1in dh1 50

* DUT
xdut vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias

.include reference_sense.spice

* MEASUREMENT
.control
set num_threads=1
save v(vdd) i(vsup) v(vr) v(vt) i(vsense) v(xdut.st)
tran 1u 15m 0 2u
let iref = abs(i(vsense))
write startup.raw iref v(vr) v(vt)

* reference current before power-down and after its release
meas tran ramp_final avg iref from=3.8m to=4m
meas tran release_final avg iref from=14.8m to=15m
* power-down current and the injector's gate
meas tran supply_pd avg i(vsup) from=12m to=14m
meas tran startup_pd avg v(xdut.st) from=12m to=14m
meas tran supply_on avg i(vsup) from=3.5m to=4m
let pd_current_na = -1e9 * supply_pd
let startup_gate_pd_mv = 1e3 * startup_pd
let active_current_ua = -1e6 * supply_on
let iref_na = 1e9 * release_final
let ramp_iref_na = 1e9 * ramp_final
echo "pd_current_na = $&pd_current_na"
echo "startup_gate_pd_mv = $&startup_gate_pd_mv"
echo "active_current_ua = $&active_current_ua"
echo "iref_na = $&iref_na"
echo "ramp_iref_na = $&ramp_iref_na"
.endc
.end
