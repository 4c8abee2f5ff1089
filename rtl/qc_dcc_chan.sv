// qc_dcc_chan: one channel's search of the duty-correction loop (rtl/qc_dcc_loop.sv
// describes the method, the time-outs and the flags).
module qc_dcc_chan (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       enable,
    input  logic       step,          // a pair (d0, d1) is ready
    input  logic       d0,
    input  logic       d1,
    input  logic [7:0] endstop_pairs,
    input  logic [9:0] max_steps,
    input  logic       load,
    input  logic [5:0] load_code,
    output logic [5:0] code,
    output logic       active,
    output logic       conv,
    output logic       tout,
    output logic [7:0] dither
);
    typedef enum logic [1:0] {C_FIRST, C_DOWN, C_UP} dir_t;
    dir_t       dir;
    logic [5:0] lo, hi;          // highest "low" code, lowest "high" code seen
    logic       have_hi;         // a "high" pair has been seen (lo is known going up)
    logic [7:0] stop_cnt;
    logic [9:0] steps;

    // The present pair and the move it asks for.
    logic       is_high, is_low, go_down, found_both;
    logic [5:0] nlo, nhi;
    logic [5:0] mid;
    always_comb begin
        is_high = d0 & d1;
        is_low  = ~d0 & ~d1;
        nlo     = is_low  ? code : lo;
        nhi     = is_high ? code : hi;
        case (dir)
            C_FIRST: begin go_down = !is_low; found_both = 1'b0; end
            C_DOWN:  begin go_down = !is_low; found_both = is_low && have_hi; end
            default: begin go_down = 1'b0;    found_both = is_high; end   // C_UP
        endcase
        mid = 6'((7'(nlo) + 7'(nhi) + 7'd1) >> 1);
    end

    logic at_stop;
    assign at_stop = go_down ? (code == 6'd0) : (code == 6'd63);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 6'd32;
            active   <= 1'b0;
            conv     <= 1'b0;
            tout     <= 1'b0;
            dither   <= '0;
            dir      <= C_FIRST;
            lo       <= '0;
            hi       <= '0;
            have_hi  <= 1'b0;
            stop_cnt <= '0;
            steps    <= '0;
        end else if (abort) begin
            active <= 1'b0;
            if (load) code <= load_code;
        end else if (start) begin
            active <= enable;
            if (enable) begin
                conv <= 1'b0;
                tout <= 1'b0;
            end
            dither   <= '0;
            dir      <= C_FIRST;
            have_hi  <= 1'b0;
            stop_cnt <= '0;
            steps    <= '0;
            // a code written in the cycle of the start is the search's start code
            // (the loop is still idle then, so the write was accepted)
            if (load) code <= load_code;
        end else if (load) begin
            code <= load_code;
        end else if (step && active) begin
            if (!is_high && !is_low && dither != 8'hFF) dither <= dither + 8'd1;
            lo <= nlo;
            hi <= nhi;
            if (is_high) have_hi <= 1'b1;
            if (is_low)  dir <= C_UP;           // lo known: search up for "high"
            else if (dir == C_FIRST) dir <= C_DOWN;
            if (found_both) begin
                code   <= mid;
                conv   <= 1'b1;
                active <= 1'b0;
            end else if (steps >= max_steps) begin
                tout   <= 1'b1;
                active <= 1'b0;
            end else if (at_stop) begin
                if (stop_cnt + 8'd1 >= endstop_pairs) begin
                    tout   <= 1'b1;
                    active <= 1'b0;
                end
                if (stop_cnt != 8'hFF) stop_cnt <= stop_cnt + 8'd1;
            end else begin
                code     <= go_down ? code - 6'd1 : code + 6'd1;
                steps    <= steps + 10'd1;
                stop_cnt <= '0;
            end
        end
    end
endmodule
