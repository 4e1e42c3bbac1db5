* the macro as a bench sees it: supply resistance, code pins through 1 kohm from the supply or ground, 50 fF on clk,
* rst_n through 1 kohm, 20 fF on ready
.include ../spice/retrim_clock.spice

* rst_n released with the supply
.subckt clock_bench vsupply clk fc=512 tc=16
rsupply vsupply vdd 0.5
xdut vdd 0 tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready retrim_clock
cload clk 0 50f
rrst rst_n vsupply 1k
cready ready 0 20f
xpins vsupply tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 code_pins fc={fc} tc={tc}
.ends clock_bench

* rst_n from its own source
.subckt clock_bench_reset vsupply clk rst_source ready fc=512 tc=16
rsupply vsupply vdd 0.5
xdut vdd 0 tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 clk rst_n ready retrim_clock
cload clk 0 50f
rrst rst_n rst_source 1k
cready ready 0 20f
xpins vsupply tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 code_pins fc={fc} tc={tc}
.ends clock_bench_reset

.subckt code_pins vsupply tc0 tc1 tc2 tc3 tc4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fc7 fc8 fc9 fc=512 tc=16
* code pins: bit k of a code is floor(code/2^k) - 2*floor(code/2^(k+1))
rt0h tc0 vsupply {1k + 1e12*(1 - (floor(tc/1) - 2*floor(tc/2)))}
rt0l tc0 0 {1k + 1e12*(floor(tc/1) - 2*floor(tc/2))}
rt1h tc1 vsupply {1k + 1e12*(1 - (floor(tc/2) - 2*floor(tc/4)))}
rt1l tc1 0 {1k + 1e12*(floor(tc/2) - 2*floor(tc/4))}
rt2h tc2 vsupply {1k + 1e12*(1 - (floor(tc/4) - 2*floor(tc/8)))}
rt2l tc2 0 {1k + 1e12*(floor(tc/4) - 2*floor(tc/8))}
rt3h tc3 vsupply {1k + 1e12*(1 - (floor(tc/8) - 2*floor(tc/16)))}
rt3l tc3 0 {1k + 1e12*(floor(tc/8) - 2*floor(tc/16))}
rt4h tc4 vsupply {1k + 1e12*(1 - (floor(tc/16) - 2*floor(tc/32)))}
rt4l tc4 0 {1k + 1e12*(floor(tc/16) - 2*floor(tc/32))}
rf0h fc0 vsupply {1k + 1e12*(1 - (floor(fc/1) - 2*floor(fc/2)))}
rf0l fc0 0 {1k + 1e12*(floor(fc/1) - 2*floor(fc/2))}
rf1h fc1 vsupply {1k + 1e12*(1 - (floor(fc/2) - 2*floor(fc/4)))}
rf1l fc1 0 {1k + 1e12*(floor(fc/2) - 2*floor(fc/4))}
rf2h fc2 vsupply {1k + 1e12*(1 - (floor(fc/4) - 2*floor(fc/8)))}
rf2l fc2 0 {1k + 1e12*(floor(fc/4) - 2*floor(fc/8))}
rf3h fc3 vsupply {1k + 1e12*(1 - (floor(fc/8) - 2*floor(fc/16)))}
rf3l fc3 0 {1k + 1e12*(floor(fc/8) - 2*floor(fc/16))}
rf4h fc4 vsupply {1k + 1e12*(1 - (floor(fc/16) - 2*floor(fc/32)))}
rf4l fc4 0 {1k + 1e12*(floor(fc/16) - 2*floor(fc/32))}
rf5h fc5 vsupply {1k + 1e12*(1 - (floor(fc/32) - 2*floor(fc/64)))}
rf5l fc5 0 {1k + 1e12*(floor(fc/32) - 2*floor(fc/64))}
rf6h fc6 vsupply {1k + 1e12*(1 - (floor(fc/64) - 2*floor(fc/128)))}
rf6l fc6 0 {1k + 1e12*(floor(fc/64) - 2*floor(fc/128))}
rf7h fc7 vsupply {1k + 1e12*(1 - (floor(fc/128) - 2*floor(fc/256)))}
rf7l fc7 0 {1k + 1e12*(floor(fc/128) - 2*floor(fc/256))}
rf8h fc8 vsupply {1k + 1e12*(1 - (floor(fc/256) - 2*floor(fc/512)))}
rf8l fc8 0 {1k + 1e12*(floor(fc/256) - 2*floor(fc/512))}
rf9h fc9 vsupply {1k + 1e12*(1 - (floor(fc/512) - 2*floor(fc/1024)))}
rf9l fc9 0 {1k + 1e12*(floor(fc/512) - 2*floor(fc/1024))}
.ends code_pins
