# Bandwidth bench initial point

The `bandwidth` bench first ran with reltol=1e-5. At ss_m40 on the bootstrapped array, ngspice stopped at the initial point of the transient with "Timestep too small; initial timepoint: trouble with node xdut.in_off", so `signoff sim` gave no value for bw_mhz there (run on commit 768b85d, schematic). The same deck had converged outside `signoff sim`, where the kit's standard cells came from another file and the devices were listed in another order.

The bench now uses reltol=1e-4 and keeps vntol=1n and abstol=1f, which hold the error on the 20 mV step. On the old M_in at tt both settings gave the same lags to 0.001 ps and the same bandwidth to 0.1 MHz, and on a copy of the failing ss_m40 deck reltol=1e-4 converged and gave a lag change of 6.04 ps and 1420 MHz.
