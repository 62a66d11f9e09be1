// Sequencer reset test

`timescale 1ps / 1ps

module sequencer_reset_tb;

    logic enable, a_in, a_ref, ptr_clk, early;
    logic [3:0] trim;
    logic cp_en, hold, wr_en, read_mode, lock_done;
    logic [16:1] ptr;

    sequencer dut (
        .enable, .a_in, .a_ref, .ptr_clk, .early, .trim, .cp_en, .hold, .wr_en, .read_mode, .ptr, .lock_done
    );

    wire [24:0] outputs = {trim, cp_en, hold, wr_en, read_mode, ptr, lock_done};

    function automatic int unknowns();
        int count;

        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    string view;

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "rtl";
        a_in = 1'b0;
        a_ref = 1'b0;
        ptr_clk = 1'b0;
        early = 1'b0;

        // check that every register starts unknown
        #1ns;
        $display("sequencer_reset_tb: %s, %0d of %0d outputs unknown at the start", view, unknowns(), $bits(outputs));
        if (unknowns() != $bits(outputs)) begin
            $display("sequencer_reset_tb: %s, outputs %b before reset, so some come from no register that %s",
                     view, outputs, "starts unknown");
            $fatal(1);
        end

        // hold enable low while the clocks run
        // Enable leaves unknown after the start, so its falling edge cannot race the start of the
        // always blocks.
        enable = 1'b0;
        for (int pair = 0; pair < 8; pair++) begin
            a_in = 1'b1;
            #4ns a_in = 1'b0;
            #16ns a_ref = 1'b1;
            early = pair[0];
            #4ns a_ref = 1'b0;
            #26ns;
        end
        for (int edge_count = 0; edge_count < 4; edge_count++) begin
            ptr_clk = 1'b1;
            #20ns ptr_clk = 1'b0;
            #80ns;
        end

        $display("sequencer_reset_tb: %s, outputs after reset %b", view, outputs);
        $display("reset_unknowns = %0d", unknowns());
        $finish;
    end

endmodule
