# Sequencer edges in d_cosim

The lock bench showed lock_done rising on pair 14 or 16 in place of pair 21, and trim codes on the pins that were the intended code shifted by one bit. The RTL counts pairs on the falling edge of a_ref. The adc_bridge that senses a_ref for d_cosim had thresholds of 0.49 and 0.51 times vdd, and an input between them gives X. A falling a_ref then reached Icarus as 1 to X and X to 0, and Verilog takes both as a negedge, so some pairs were counted twice, depending on whether a time step fell inside the 40 mV band.

The bridge now has both thresholds at half the supply, so its output never passes through X. A one-input Icarus module that counts negative edges counted two for one falling ramp with the old thresholds and one with the new. The same fault could have stepped the read pointer twice on one ptr_clk edge.
