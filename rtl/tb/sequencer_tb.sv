// Sequencer testbench

`timescale 1ps / 1ps

module sequencer_tb;

    localparam int STEP_PS = 1000;
    localparam int WINDOW_PS = 250;
    localparam int HANDOVER_PAIR = 5;   // first counted pair with the pump on
    localparam int LOCK_PAIR = 20;      // lock_done rises at the end of this counted pair
    localparam int PAIRS = 26;

    typedef struct packed {
        logic [3:0]  trim;
        logic        cp_en;
        logic        hold;
        logic        wr_en;
        logic        read_mode;
        logic [16:1] ptr;
        logic        lock_done;
    } outputs_t;

    logic enable, a_in, a_ref, rd_clk, ptr_clk, early;
    logic [3:0] trim;
    logic cp_en, hold, wr_en, read_mode, lock_done;
    logic [16:1] ptr;
    int target;
    real error_ps;
    int lag_ps;

    sequencer dut (
        .enable, .a_in, .a_ref, .ptr_clk, .early, .trim, .cp_en, .hold, .wr_en, .read_mode, .ptr, .lock_done
    );

    chain_detector #(.STEP_PS(STEP_PS)) detector (
        .a_in, .a_ref, .trim, .cp_en, .hold, .target, .early, .error_ps
    );

    // Delay ptr_clk behind rd_clk
    always @(rd_clk)
        ptr_clk <= #(lag_ps) rd_clk;

    string view, case_name;
    int failures, listed_misses;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s, %s: %s", view, case_name, what);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok)
            fail(what);
    endtask

    function automatic outputs_t sample();
        return '{trim, cp_en, hold, wr_en, read_mode, ptr, lock_done};
    endfunction

    function automatic string show(input outputs_t out);
        return $sformatf("trim %b cp_en %b hold %b wr_en %b read_mode %b ptr %h lock_done %b",
                         out.trim, out.cp_en, out.hold, out.wr_en, out.read_mode, out.ptr, out.lock_done);
    endfunction

    // Code under trial in each counted pair, MSB first after one settling pair
    function automatic logic [3:0] trial(input int code, input int pair);
        logic [3:0] bits;

        bits = 4'(code);
        case (pair)
            0, 1: return 4'b1000;
            2: return {bits[3], 3'b100};
            3: return {bits[3:2], 2'b10};
            4: return {bits[3:1], 1'b1};
            default: return bits;
        endcase
    endfunction

    // Check the reset state
    task automatic check_reset(input string when);
        outputs_t now, reset;

        now = sample();
        reset = '{4'b1000, 1'b0, 1'b1, 1'b1, 1'b0, 16'h0, 1'b0};
        check(now === reset, $sformatf("%s: %s against %s", when, show(now), show(reset)));
    endtask

    // Take enable low, then high again
    task automatic restart();
        enable = 1'b0;
        #100ns;
        check_reset("enable low");
        enable = 1'b1;
        #50ns;
    endtask

    // Send one a_in and a_ref pair, 50 ns long
    // A stray a_in rises 6 ns after the first one falls, inside the pair. A late pair has no a_in
    // before a_ref and one that falls while a_ref is high. Outputs are sampled 1 ns before a_ref
    // rises and 10 ns after it falls.
    task automatic send_pair(input bit with_ref, input bit stray, input bit late, input bit drop_enable,
                             output outputs_t during, output outputs_t settled, output real error);
        if (late) begin
            #19ns during = sample();
            #1ns a_ref = with_ref;
            #0.5ns a_in = 1'b1;
            #0.5ns error = error_ps;
            #1.5ns a_in = 1'b0;
            #1.5ns a_ref = 1'b0;
            #10ns settled = sample();
            #16ns;
            return;
        end
        a_in = 1'b1;
        #4ns a_in = 1'b0;
        if (stray) begin
            #6ns a_in = 1'b1;
            #4ns a_in = 1'b0;
            #5ns;
        end else begin
            #15ns;
        end
        during = sample();
        #1ns a_ref = with_ref;
        #1ns error = error_ps;
        if (drop_enable)
            #1ns enable = 1'b0;
        else
            #1ns;
        #2ns a_ref = 1'b0;
        #10ns settled = sample();
        #16ns;
    endtask

    // Run a search and the servo pairs after it, checking every pair
    // A pair counts only when a_in fell exactly once since the last a_ref. handover_ref is the number
    // of a_ref edges up to the one after which hold must fall.
    task automatic search(input int code, input int pairs, input int drop_pair, input int stray_pair,
                          input int late_pair, input int handover_ref);
        outputs_t during, settled;
        real error;
        int counted, in_falls, refs, hold_fell;
        bit with_ref, valid;

        counted = 0;
        in_falls = 0;
        refs = 0;
        hold_fell = 0;
        target = code;
        for (int sent = 0; sent < pairs; sent++) begin
            with_ref = sent != drop_pair;
            send_pair(with_ref, sent == stray_pair, sent == late_pair, 1'b0, during, settled, error);
            in_falls += sent == late_pair ? 0 : sent == stray_pair ? 2 : 1;
            valid = with_ref && in_falls == 1;

            // check the outputs during the pair
            check(during.trim === trial(code, counted),
                  $sformatf("target %0d, counted pair %0d: trim %b against %b", code, counted, during.trim,
                            trial(code, counted)));
            check(during.hold === (counted < HANDOVER_PAIR) && during.cp_en === (counted >= HANDOVER_PAIR),
                  $sformatf("target %0d, counted pair %0d: hold %b cp_en %b", code, counted, during.hold,
                            during.cp_en));
            check(during.lock_done === (counted > LOCK_PAIR),
                  $sformatf("target %0d, counted pair %0d: lock_done %b before a_ref", code, counted,
                            during.lock_done));
            check(during.read_mode === 1'b0 && during.wr_en === 1'b1 && during.ptr === '0,
                  $sformatf("target %0d, counted pair %0d: read outputs not idle, %s", code, counted,
                            show(during)));

            // note the a_ref edge after which hold fell
            if (with_ref) begin
                refs++;
                if (settled.hold === 1'b0 && hold_fell == 0)
                    hold_fell = refs;
            end

            // check that a pair without a_ref or with two a_in moves nothing
            if (!valid) begin
                check(settled === during,
                      $sformatf("target %0d, pair with %0d a_in and %0d a_ref: %s after %s", code, in_falls,
                                with_ref, show(settled), show(during)));
                if (with_ref)
                    in_falls = sent == late_pair ? 1 : 0;
                continue;
            end
            in_falls = 0;

            // check the outputs after a_ref falls
            check(settled.trim === trial(code, counted + 1),
                  $sformatf("target %0d, after counted pair %0d: trim %b against %b", code, counted, settled.trim,
                            trial(code, counted + 1)));
            check(settled.hold === (counted < HANDOVER_PAIR - 1) && settled.cp_en === (counted >= HANDOVER_PAIR - 1),
                  $sformatf("target %0d, after counted pair %0d: hold %b cp_en %b", code, counted, settled.hold,
                            settled.cp_en));
            check(settled.lock_done === (counted >= LOCK_PAIR),
                  $sformatf("target %0d, after counted pair %0d: lock_done %b", code, counted, settled.lock_done));

            // check the search residual and the servo
            if (counted == HANDOVER_PAIR)
                check(error > 0.0 && error <= STEP_PS,
                      $sformatf("target %0d: residual %0.1f ps after the search", code, error));
            if (counted == LOCK_PAIR)
                check(error > -WINDOW_PS && error < WINDOW_PS,
                      $sformatf("target %0d: servo error %0.1f ps at lock_done", code, error));
            counted++;
        end

        check(trim === 4'(code), $sformatf("target %0d: code found %b", code, trim));
        check(hold_fell == handover_ref,
              $sformatf("target %0d: hold fell after a_ref %0d, not %0d", code, hold_fell, handover_ref));
    endtask

    // Read the cells with ptr_clk lag ns behind rd_clk
    // rd_clk runs at 10 MHz, 20 ns high. Outputs are checked as rd_clk falls and at the host's
    // sample time, 75 ns after the fall.
    logic reading;
    int wr_en_rises;

    always @(posedge wr_en)
        if (reading)
            wr_en_rises++;

    task automatic read_out(input int lag, input int edges);
        outputs_t start, now;

        start = sample();
        lag_ps = lag * 1000;
        wr_en_rises = 0;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            rd_clk = 1'b1;
            if (edge_count == 1)
                #5ns reading = 1'b1;
            else if (edge_count == 17)
                reading = 1'b0;
            #(edge_count == 1 ? 15ns : 20ns) rd_clk = 1'b0;
            for (int point = 0; point < 2; point++) begin
                now = sample();
                if (edge_count <= 16)
                    check(now.read_mode === 1'b1 && now.wr_en === 1'b0 && now.ptr === 16'(1 << (edge_count - 1)),
                          $sformatf("lag %0d ns, read edge %0d: %s", lag, edge_count, show(now)));
                else
                    check(now.read_mode === 1'b0 && now.wr_en === 1'b1 && now.ptr === '0,
                          $sformatf("lag %0d ns, after read edge 17: %s", lag, show(now)));
                check(now.trim === start.trim && now.cp_en === start.cp_en && now.hold === start.hold
                      && now.lock_done === start.lock_done,
                      $sformatf("lag %0d ns, read edge %0d: calibration moved, %s", lag, edge_count, show(now)));
                if (point == 0)
                    #75ns;
            end
            #5ns;
        end
        reading = 1'b0;
        check(wr_en_rises == 0, $sformatf("lag %0d ns: wr_en rose %0d times inside the read", lag, wr_en_rises));
    endtask

    // Bound the run
    initial begin
        #200us;
        $display("sequencer_tb: simulation bound of 200 us reached");
        $fatal(1);
    end

    outputs_t during, settled;
    real error;

    initial begin
        if (!$value$plusargs("view=%s", view))
            view = "rtl";
        failures = 0;
        listed_misses = 0;
        a_in = 1'b0;
        a_ref = 1'b0;
        rd_clk = 1'b0;
        ptr_clk = 1'b0;
        lag_ps = 0;
        reading = 1'b0;
        target = 0;
        #10ns;

        // search for every target code
        case_name = "search";
        $display("sequencer_tb: %s, search for each of the 16 codes", view);
        for (int code = 0; code < 16; code++) begin
            restart();
            search(code, PAIRS, -1, -1, -1, HANDOVER_PAIR);
        end

        // read every cell with ptr_clk 0 to 3 ns late
        case_name = "read";
        $display("sequencer_tb: %s, 17 read edges with ptr_clk 0, 1, 2 and 3 ns late", view);
        restart();
        search(5, PAIRS, -1, -1, -1, HANDOVER_PAIR);
        for (int lag = 0; lag < 4; lag++) begin
            read_out(lag, 17);
            #300ns;
        end

        // take enable low between a_ref rising and falling in a search pair
        case_name = "enable low in search";
        $display("sequencer_tb: %s, enable low in the middle of a search", view);
        restart();
        target = 9;
        for (int sent = 0; sent < 3; sent++)
            send_pair(1'b1, 1'b0, 1'b0, sent == 2, during, settled, error);
        check_reset("after the a_ref edge with enable low");
        #100ns check_reset("enable held low");
        enable = 1'b1;
        #50ns search(9, PAIRS, -1, -1, -1, HANDOVER_PAIR);

        // take enable low after eight read edges, then search and read again
        case_name = "enable low in read";
        $display("sequencer_tb: %s, enable low in the middle of a read", view);
        restart();
        search(12, PAIRS, -1, -1, -1, HANDOVER_PAIR);
        lag_ps = 2000;
        for (int edge_count = 1; edge_count <= 8; edge_count++) begin
            rd_clk = 1'b1;
            #20ns rd_clk = 1'b0;
            #80ns;
        end
        check(ptr === 16'h0080 && read_mode === 1'b1, $sformatf("after 8 read edges: %s", show(sample())));
        rd_clk = 1'b1;
        #10ns enable = 1'b0;
        #10ns rd_clk = 1'b0;
        #10ns check_reset("enable low in a read");
        #100ns check_reset("enable held low");
        enable = 1'b1;
        #50ns search(12, PAIRS, -1, -1, -1, HANDOVER_PAIR);
        read_out(2, 17);
        #300ns;

        // drop a_ref in the first, a middle and the last search pair
        // The pair after the drop has two a_in and must not count either, so the code and the handover
        // come one a_ref later.
        case_name = "missing a_ref in search";
        for (int drop_pair = 0; drop_pair <= 4; drop_pair += 2) begin
            $display("sequencer_tb: %s, a_ref missing in search pair %0d", view, drop_pair);
            restart();
            search(13 - 3 * drop_pair, PAIRS + 2, drop_pair, -1, -1, HANDOVER_PAIR + 1);
        end

        // drop a_ref after lock
        case_name = "missing a_ref after lock";
        $display("sequencer_tb: %s, a_ref missing after lock", view);
        restart();
        search(10, PAIRS + 4, LOCK_PAIR + 3, -1, -1, HANDOVER_PAIR);

        // send a stray a_in inside the pair that decides the MSB
        // The detector is cleared and the chain relaunched, so ref comes first and the pair must not count.
        case_name = "stray a_in in search";
        $display("sequencer_tb: %s, stray a_in inside search pair 1", view);
        restart();
        search(3, PAIRS + 1, -1, 1, -1, HANDOVER_PAIR + 1);

        // send a search pair whose only a_in falls while its a_ref is high
        // The count is read as a_ref rises, so that pair has no a_in and the next one has two.
        case_name = "a_in inside a_ref";
        $display("sequencer_tb: %s, a_in falling inside a_ref in search pair 2", view);
        restart();
        search(6, PAIRS + 2, -1, -1, 2, HANDOVER_PAIR + 2);

        $display("sequencer_tb: %s, done", view);
        $display("failures = %0d", failures);
        $display("listed_misses = %0d", listed_misses);
        $finish;
    end

endmodule
