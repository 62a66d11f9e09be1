# Phase detector pair window

The phase detector compares the falling edge of tap with the rising edge of ref. Two NOR latches note each edge, and both are cleared by the leading edge of a_in. A charge pump with steered current sources charges a pump capacitor C_p while exactly one latch is set, plus a fixed overlap of a NAND and four inverters after the second edge. Once both edges have arrived and the pump has stopped, C_p is joined to the held capacitor C_s (switch S2) and stays joined until the next a_in. A pair that is missing either edge never closes S2, so vctrl keeps its value.

## Operation

| Signal | Meaning |
|---|---|
| tap_q, ref_q | edge latches, set by tap falling and ref rising, cleared four stages after a_in rises |
| early | output of a mutex on the two latches, high when tap fell first; it holds until the next a_in |
| up_b, dn | pump switches, on from one edge until the overlap after the other edge, and only with cp_en high |
| share | S2, on from two stages after the pump stops until the next a_in, and only with cp_en high |
| dirty | set at a_in when the last pair was incomplete or cp_en was low; cleared by the first edge of the next pair |
| hold | connects vctrl to vb |

While dirty is high, a five-transistor follower copies vctrl onto C_p. This undoes whatever an incomplete pair left on C_p before C_p is used again. A complete pair never sets dirty, so in normal operation the follower's offset does not reach vctrl. After an incomplete pair the offset reaches vctrl once, scaled by C_p / (C_p + C_s).

The pump sources stay on all the time and are steered either onto C_p or onto the follower's output. Their drains therefore sit near vctrl in both states, and switching them dumps no stored drain charge onto C_p.

## Sizes

| Device | Size | Reason |
|---|---|---|
| C_s | cap_mim_m3_1, 4 x 4 um | with C_p, sets the servo gain I_cp K_delay / (C_s + C_p) between 0.25 and 0.6 per pair |
| C_p | cap_mim_m3_1, 4 x 4 um | holds a 1 ns error at about 0.2 V, inside the pump's compliance |
| pump sources | 3 units of nfet 0.5/1 and of LVT pfet 1/1 | I_cp about 7.5 uA |
| follower tail | 3 units of LVT pfet 1/1 | 7.5 uA, three times the difference of the steered pump currents |
| switches | 0.42/0.15 | small charge injection onto C_p |

## Failures met

The first netlist took S2 from the wrong inverter of the delayed both-edges signal, so S2 was closed while the pump ran and open afterwards. The pump then charged C_s directly, and a missing ref would have pumped vctrl down until the next a_in. A run of the phase detector alone at tt in ngspice outside `signoff sim`, with pairs of +300 ps, +300 ps, -300 ps, a pair without ref and two pairs of 0 ps, showed it. The fix takes S2 from the third inverter after the stop signal.

In the same run the dirty latch was cleared by its own set window, because its clear input used the late clear and saw the latches of the last pair still set. Its clear is now gated by the early clear, which covers the whole of the a_in pulse.

With a follower tail of 2.5 uA the restored C_p sat 22 mV above vctrl. The follower takes the difference of the steered up and down currents (about 1.5 uA at tt), which unbalanced its pair. A tail of 7.5 uA brought this to 17 mV, and the pair after a missing ref then moved vctrl by 2.0 mV (about 16 ps on 16 T) in that run. The up and down currents differ by about 20% at tt, because the up current passes through one more mirror, and the static offset at 0 ps was -0.7 mV per pair (about -16 ps).

## Servo gain

The servo gain per pair is printed by the `lock` bench as `servo_gain`, the median of 1 - e(n+1)/e(n) over the servo pairs, with the errors e taken about the settled error. The specification's budget is 0.2 to 0.8 at every corner.

| Attempt | C_s | C_p | Runs | servo_gain |
|---|---|---|---|---|
| 1 | 10 x 10 um | 5 x 5 um | hand estimate from K_delay = 8.1 ns/V at tt, code 3 | 0.23, not run |
| 2 | 6 x 6 um | 5 x 5 um | `lock`, tt and ss_m40, with the LSB unit of 0.5/2 | 0.34 (tt), 0.17 (ss_m40) |
| 3 | 4 x 4 um | 4 x 4 um | `lock`, tt and ss_m40 | 0.58 (tt), 0.25 (ss_m40) |

Attempt 2 missed at ss_m40, where the chain runs at code 14 and the higher line current makes K_delay smaller. The pump current was kept at 7.5 uA, because the steered sources draw it all the time and a larger current would take the detector over its 0.05 mW.
