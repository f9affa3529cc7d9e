* Stand-in load with a known supply current

* 1 mA static, 1.5 mA with div8 high, plus 0.4 or 0.6 pA per V/s of the input's mean slew. The input
* swings 0.1 V each way into the open stand-in, so the slew term is 0.16 or 0.24 pA/Hz times fin.
* iref takes its 50 uA from vdd through the reference resistor, as in the IP.
.subckt model_current_load vdd vss inp inn iref div8 out
bstatic vdd vss i = v(div8, vss) > 0.9 ? 1.5m : 1m
bslew vdd vss i = (v(div8, vss) > 0.9 ? 0.6p : 0.4p) * abs(ddt(v(inp) - v(inn)))
rref vdd iref 10k
rout out vss 1k
.ends model_current_load
