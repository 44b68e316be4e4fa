// test-mode sequencer: N test pulses at 40 MHz, one hit counted in each window

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] n_strobes,
    input  logic       hit,
    output logic       tp_strobe,
    output logic       busy,
    output logic       done,
    output logic [7:0] hits
);

    localparam logic [5:0] PERIOD = 6'd40;
    localparam logic [5:0] HIGH = 6'd7;

    logic [5:0] phase;
    logic [7:0] strobes_left;
    logic       flushing;
    logic       window_hit;
    logic       clear;
    logic       captured;
    logic       sync1;
    logic       sync2;

    logic       window_end;
    logic       count_hit;

    // hit capture
    // HIT may be shorter than a clock, so it clocks a flop of its own; the flop is held
    // clear while idle and in the last cycle of every window, and clear comes from a flop.
    // a small test pulse with noise can fire within one cycle of its strobe, so the clear
    // must end before the strobe rises
    wire capture_rst_n = rst_n & ~clear;

    always_ff @(posedge hit or negedge capture_rst_n)
        if (!capture_rst_n) captured <= 1'b0;
        else captured <= 1'b1;

    // synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= captured;
            sync2 <= sync1;
        end

    // window timing
    // a window runs from one strobe's rising edge to the next; the first two cycles of a
    // window still count for the window before, whose last capture is leaving the synchroniser
    assign window_end = busy && phase == PERIOD - 1;
    assign count_hit = busy && sync2 && !window_hit;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            phase <= '0;
            strobes_left <= '0;
            flushing <= 1'b0;
            tp_strobe <= 1'b0;
            clear <= 1'b1;
        end else if (!busy) begin
            clear <= !start || n_strobes == 0;
            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                phase <= '0;
                flushing <= n_strobes == 0;
                strobes_left <= n_strobes - 8'd1;
                tp_strobe <= n_strobes != 0;
            end
        end else if (flushing && phase == 1) begin
            busy <= 1'b0;
            done <= 1'b1;
            flushing <= 1'b0;
            tp_strobe <= 1'b0;
            clear <= 1'b1;
        end else begin
            phase <= window_end ? '0 : phase + 6'd1;
            clear <= flushing || phase == PERIOD - 2 || (window_end && strobes_left == 0);
            if (window_end) begin
                if (strobes_left == 0) flushing <= 1'b1;
                else strobes_left <= strobes_left - 8'd1;
            end
            tp_strobe <= !flushing && !(window_end && strobes_left == 0)
                         && (window_end || phase < HIGH - 1);
        end

    // hit count
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hits <= '0;
            window_hit <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                hits <= '0;
                window_hit <= 1'b0;
            end
        end else begin
            if (count_hit && hits != 8'hff) hits <= hits + 8'd1;
            window_hit <= (phase == 1) ? 1'b0 : (window_hit | count_hit);
        end

endmodule
