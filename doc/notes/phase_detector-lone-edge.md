# Phase detector lone edges

A pair that brings only one edge must leave vctrl where it was. In the first detector it did not. A lone tap pulse ran until the next a_in and drove the pump capacitor C_p to a rail, and at the next a_in the restoring follower slewed C_p back from that rail while its input sat on vctrl. The follower also carried the difference of the two steered pump currents, so its offset reached vctrl after every incomplete pair, halved by C_p/(C_p + C_s) with C_s equal to C_p.

## Coupling paths

The `pd_lone` bench runs the detector alone with tap and ref through 20 kOhm into 15 fF. It sends two on-time pairs, a pair without ref, a pair with ref 1 ns early, a pair with tap 1 ns early, a pair with ref 6 ns early and two on-time pairs, and prints the change of vctrl over each pair. The same deck, with ref inverted for the old detector's rising ref input, was run on the phase_detector schematic of commit 0abc378 with ngspice outside `signoff sim` at tt.

| Figure at tt | Old detector | New detector |
|---|---|---|
| vctrl over the pair without ref (lone_tap_mv) | -0.07 mV | -1.31 mV |
| dip of vctrl while C_p is restored (restore_dip_mv) | -11.1 mV | -0.10 mV |
| vctrl over the pair with ref 6 ns early (lone_ref_mv) | +423 mV | -1.31 mV |
| pump gain (gain_mv_per_ns) | 70.8 mV/ns | 64.1 mV/ns |
| static offset, on-time pair over gain (static_ps) | -48 ps | +43 ps |

The old detector's restore dip was the follower's input device coupling its own slewing tail onto vctrl. The step on vctrl at the lone tap edge that the old lock bench showed (+4.0 mV at tt) did not appear in the detector alone. It was not traced further, because the new detector takes the lone pulse off the follower that tracks vctrl, ends it within about 3 ns, and the new lock runs below show no step beyond the share switch's charge. The early ref of the old detector was shared in full, because a second edge 6 ns late still made a complete pair.

## Changes

| Change | Devices | Reason |
|---|---|---|
| pulse bound | per latch, a 2x2 um MIM recharged by a 0.42 um PMOS while the latch is clear and run down by a 0.8/1 nfet on nbias (about 4 uA) once it sets; two inverters give `tap_live` and `ref_live`, which end that latch's pump pulse | a lone pulse ends about 3 ns after its own start, while a normal pulse still ends at the second edge plus the overlap, so the gain is kept |
| late mark | NAND gates and a NOR latch; set when one latch times out while the other is still clear, cleared at a_in once share_d3 has fallen | a pair whose first pulse timed out is never shared and sets dirty at the next a_in |
| dump follower | five-transistor follower on vctrl with a 15 uA tail (6 units) | takes the idle pump currents, so the restoring follower carries none |
| restoring follower | the same follower with a 7.5 uA tail (3 units) | copies vctrl onto C_p after an incomplete pair |
| restore through vb | C_p is joined to vb while a_in is high, then to the restoring follower until the first edge | the follower slews only the span of vctrl about vb |
| steering switches | transmission gates 0.42/0.42 for both sources, on and off | a PMOS alone on up, with its source near vctrl, conducted for a shorter time than the NMOS on dn |
| C_s and I_cp | C_s 8x8 um (about 4 C_p), 8 pump units of about 2.5 uA each way | a restore error reaches vctrl divided by about 5, and the gain per pair is kept |
| share switch | N 0.42/0.15, P 0.55/0.15 | balances its charge on opening |
| ref input | ref falls, through an inverter equal to the one on tap | ref is now the A_ref lead element's falling output |

The late mark was first cleared with the edge latches. Its clear then let share pulse on for the delay of the share chain (about 200 ps), and the C_p left at 1.47 V by the bounded early-ref pulse moved vctrl by +63 mV (`pd_lone` transient at tt outside the benches). The mark is now cleared only once share_d3 has fallen.

With PMOS-only steering for up, as in the old detector, the detector alone gave a static offset of -155 ps at tt, and the first lock run at tt (before the transmission gates) settled with lock_error_ps at +114 and fs_locked_ghz at 0.9935. In the old detector the ref input skipped the tap inverter, and the up pulse started about 25 ps early, which hid this.

## Results

`pd_lone` at commit 97ab96a, phase_detector schematic:

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| lone_tap_mv | -1.31 | -0.82 | -1.75 | -2.05 | -0.54 |
| lone_ref_mv | -1.31 | -0.86 | -1.69 | -2.05 | -0.55 |
| restored_mv | +1.52 | +1.74 | +0.66 | +0.80 | +3.76 |
| restore_dip_mv | -0.10 | -0.03 | -0.20 | -0.09 | -0.10 |
| gain_mv_per_ns | 64.1 | 44.7 | 87.0 | 78.7 | 59.1 |
| static_ps | +43 | -207 | +67 | +34 | -79 |
| pump_mismatch_pct | -3.3 | +11.5 | +13.0 | +5.3 | +25.7 |

restored_mv is the change of vctrl over the first on-time pair after the early-ref pair, less that of the next one, so it is the restore error that reaches vctrl. The lone pairs move vctrl by the share switch's charge on opening, which a complete pair takes back when it closes.

In the lock bench (commit f3fc415) the changes of vctrl over the pair without a_ref and over the next pair were -1.13 and +0.82 mV at tt, -0.76 and -0.24 mV at ss_m40, -1.58 and +2.36 mV at ff_105, and -1.93 and +1.73 mV at sf_m40. The early-ref pair gave the same figures within 0.2 mV. The restore dip was at most 0.43 mV. At fs_105 they were -0.49 and +1.71 mV.

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| fs_after_drop_ghz, before | 1.0041 | 1.0010 | 0.9852 | 1.0062 | 0.9978 |
| fs_after_drop_ghz, after | 1.0027 | 0.9905 | 1.0020 | 1.0037 | 0.9995 |
| fs_after_gap_ghz, before | 0.9996 | 0.9962 | 0.9804 | 0.9986 | 0.9980 |
| fs_after_gap_ghz, after | 1.0037 | 0.9902 | 1.0046 | 1.0042 | 1.0037 |
| fs_after_early_ref_ghz, after | 1.0022 | 0.9900 | 1.0022 | 1.0035 | 0.9993 |
| servo_gain, before | 0.58 | 0.23 | 0.95 | 0.70 | 0.49 |
| servo_gain, after | 0.63 | not measurable | 0.98 | 0.72 | not measurable |
| lock_time_us, before | 1.045 | 1.045 | 1.045 | 1.045 | 1.045 |
| lock_time_us, after | 1.045 | 1.045 | 1.045 | 1.045 | 1.045 |
| pd_power_uw, before | 39 | 28 | 55 | 46 | 34 |
| pd_power_uw, after | 92 | 62 | 132 | 111 | 80 |

At ss_m40 and fs_105 the search left the servo within 50 ps of its settled error, so the script found no pair to take the gain from, and the gain at those two corners is not measured. The error came within 10 ps of its settled value within four pairs of the handover at both (242 to 216 ps at ss_m40, 47 to 66 ps at fs_105), so the loop is not slow there. The pump gain at ss_m40 is 70% of that at tt (`pd_lone`), against 0.23 before at an old pump gain that was not measured by corner.

## Open item

The servo settles on the detector's static offset, and at ss_m40 that offset is -207 ps, so fs_locked_ghz is 0.9901 there. It meets the specification's 2% but misses the 1% design target. The cause is not found yet. In `pd_lone` at ss_m40 (a copy of the bench that also prints the follower outputs, outside the benches) the dump node sat 9.4 mV below vctrl and the restoring follower 9.3 mV above it, and the up current was 11.5% larger than dn. A dump below vctrl and a larger up current both push the offset the other way, so neither explains it. At ss_m40 the PMOS halves of the steering gates are nearly off with their sources near vctrl, so both sources switch through NMOS devices, whose charge on turning off has the same sign for up and dn. The next step is to split the on-time pair's charge on C_p by event (steering on, steering off, share open, share close) at ss_m40.

At fs_105 the dump node sat 79 mV above vctrl, because the up current is 25.7% larger than dn there and the dump follower takes the difference. Its charge through the source nodes onto C_p is the offset that the plan's review warned of for a fixed dump level. The up and dn currents must be balanced better (the up source is one mirror further from nbias).
