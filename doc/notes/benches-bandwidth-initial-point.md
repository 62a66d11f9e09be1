# Bandwidth bench initial point

The `bandwidth` bench first ran with reltol=1e-5, vntol=1n and abstol=1f. At ss_m40 on the bootstrapped array, ngspice stopped at the first step of the transient with "Timestep too small; initial timepoint: trouble with node xdut.in_off", so `signoff sim` gave no value for bw_mhz there (schematic, commit 768b85d). Raising reltol to 1e-4 alone did not help under `signoff sim`, which runs ngspice in its hsa compatibility mode, although the same deck converged in plain ngspice.

The cause was vntol. Logic nodes such as in_off settle a few nanovolts from the rail, and a 1 nV tolerance on them cannot be met. The bench now uses reltol=1e-4 and vntol=1e-7, which is still 5 parts per million of the 20 mV step. At tt the lags, R_in and bw_mhz came out the same to the last printed digit as with the tight setting, and ss_m40 converged (both with `signoff sim` on the schematic).
