* sub-band codes and Lg, written by tclsh lna/analysis/band_plan.tcl -write lna/benches/codes.inc
.param lg=7.1n
.param cex_code={band == 0 ? 7 : band == 1 ? 6 : band == 2 ? 5 : band == 3 ? 4 : band == 4 ? 3 : band == 5 ? 2 : band == 6 ? 1 : 0}
.param cl_code={band == 0 ? 7 : band == 1 ? 6 : band == 2 ? 5 : band == 3 ? 4 : band == 4 ? 3 : band == 5 ? 2 : band == 6 ? 2 : 1}
