* mismatch sensitivity: the macro at mid codes from a 10 ns supply ramp, as the osc bench runs it
* retrim.mismatch includes this after the header and the perturbed netlist, and steps its mmK parameters
.include clock_bench.spice

vsup vs 0 pwl(0 0 10n {vdd_mm})
xb vs clk clock_bench fc=512 tc=16
