* sub-band codes and Lg, written by tclsh lna/analysis/band_plan.tcl -wiring 88 -tank 200 -write lna/benches/codes.inc
.param lg=6.1n
.param cex_code={band == 0 ? 7 : band == 1 ? 7 : band == 2 ? 5 : band == 3 ? 4 : band == 4 ? 3 : band == 5 ? 2 : band == 6 ? 1 : 0}
.param cl_code={band == 0 ? 5 : band == 1 ? 4 : band == 2 ? 3 : band == 3 ? 2 : band == 4 ? 2 : band == 5 ? 1 : band == 6 ? 0 : 0}
