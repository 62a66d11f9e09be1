// Holdbank sequencer

`timescale 1ps / 1ps

module sequencer (
    input  logic        enable,
    input  logic        a_in,
    input  logic        a_ref,
    input  logic        ptr_clk,
    input  logic        early,
    output logic [3:0]  trim,
    output logic        cp_en,
    output logic        hold,
    output logic        wr_en,
    output logic        read_mode,
    output logic [16:1] ptr,
    output logic        lock_done
);

    localparam int SEARCH_PAIRS = 5;   // one settling pair, then one pair per trim bit
    localparam int LOCK_PAIRS = 16;    // servo pairs after the handover

    logic [4:0] pairs;
    logic [2:0] in_count, in_gray, in_gray_at_ref, in_falls_at_ref, in_falls_last;
    logic valid_pair;

    // Count the falling edges of a_in, in binary and in Gray code
    always_ff @(negedge a_in or negedge enable) begin
        if (!enable) begin
            in_count <= '0;
            in_gray <= '0;
        end else begin
            in_count <= in_count + 3'd1;
            in_gray <= (in_count + 3'd1) ^ ((in_count + 3'd1) >> 1);
        end
    end

    // Sample the count as a_ref rises
    // The timing edge of a_ref is its rise, so an a_in that falls while a_ref is high belongs to the
    // next pair. The Gray code changes one bit per a_in, so a stray a_in that falls as a_ref rises is
    // read as either count and never as a third one.
    always_ff @(posedge a_ref or negedge enable) begin
        if (!enable)
            in_gray_at_ref <= '0;
        else
            in_gray_at_ref <= in_gray;
    end

    assign in_falls_at_ref = {in_gray_at_ref[2], ^in_gray_at_ref[2:1], ^in_gray_at_ref};

    // Keep the count of the last pair as a_ref falls
    always_ff @(negedge a_ref or negedge enable) begin
        if (!enable)
            in_falls_last <= '0;
        else
            in_falls_last <= in_falls_at_ref;
    end

    // Accept a pair with exactly one a_in
    // A stray a_in clears the detector and relaunches the chain, so that pair's early is wrong. The
    // pair after a missing a_ref has two a_in and is dropped as well.
    assign valid_pair = in_falls_at_ref == 3'(in_falls_last + 3'd1);

    // Count the calibration pairs
    // A pair is counted on the falling edge of a_ref, after the phase detector has latched early on its rising edge.
    always_ff @(negedge a_ref or negedge enable) begin
        if (!enable) begin
            pairs <= '0;
            trim <= 4'b1000;
            hold <= 1'b1;
            cp_en <= 1'b0;
            lock_done <= 1'b0;
        end else if (!read_mode && !lock_done && valid_pair) begin
            pairs <= pairs + 5'd1;

            // Settle one trim bit per pair, MSB first
            case (pairs)
                5'd0: trim <= 4'b1000;
                5'd1: trim <= {~early, 3'b100};
                5'd2: trim <= {trim[3], ~early, 2'b10};
                5'd3: trim <= {trim[3:2], ~early, 1'b1};
                5'd4: trim <= {trim[3:1], ~early};
                default: ;
            endcase

            // Hand over to the servo
            if (pairs == 5'(SEARCH_PAIRS - 1)) begin
                hold <= 1'b0;
                cp_en <= 1'b1;
            end

            if (pairs == 5'(SEARCH_PAIRS + LOCK_PAIRS - 1))
                lock_done <= 1'b1;
        end
    end

    // Step through the readout on ptr_clk
    // read_mode and the pointer share one clock, because a second clock would race ptr_clk at the first
    // and the 17th edge. Outside read mode rd_en is low, so ptr_clk follows rd_clk.
    always_ff @(posedge ptr_clk or negedge enable) begin
        if (!enable) begin
            ptr <= '0;
            read_mode <= 1'b0;
        end else if (!read_mode) begin
            ptr <= 16'd1;
            read_mode <= 1'b1;
        end else if (ptr[16]) begin
            ptr <= '0;
            read_mode <= 1'b0;
        end else begin
            ptr <= ptr << 1;
        end
    end

    assign wr_en = ~read_mode;

endmodule
