// Sequencer for ngspice d_cosim

`timescale 1ps / 1ps

module sequencer_cosim (
    input  logic [4:0]  din,
    output logic [24:0] dout
);

    sequencer core (
        .enable(din[0]), .a_ref(din[1]), .ptr_clk(din[2]), .early(din[3]), .a_in(din[4]),
        .trim(dout[3:0]), .cp_en(dout[4]), .hold(dout[5]), .wr_en(dout[6]), .read_mode(dout[7]),
        .ptr(dout[23:8]), .lock_done(dout[24])
    );

endmodule
