`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic [7:0] n_strobes;
    logic       hit;
    logic       tp_strobe;
    logic       busy;
    logic       done;
    logic [7:0] hits;

    wire  [10:0] outputs = {tp_strobe, busy, done, hits};
    logic [10:0] unknown = '0;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .n_strobes(n_strobes),
        .hit(hit),
        .tp_strobe(tp_strobe),
        .busy(busy),
        .done(done),
        .hits(hits)
    );

    always #12.5 clk = ~clk;

    // output bits that were ever x or z after the release
    always @(negedge clk)
        if (rst_n === 1'b1)
            foreach (unknown[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;

    initial begin
        // inputs are x while reset is held, so that the reset alone sets the state
        start = 1'bx;
        n_strobes = 'x;
        hit = 1'bx;
        #2 rst_n = 1'b0;
        repeat (6) @(negedge clk);

        // known inputs from the release on; an x on start when it is sampled would be the tester's fault
        start = 1'b0;
        n_strobes = 8'd2;
        hit = 1'b0;
        #3 rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // a burst with a hit in each window brings out any state that the reset missed
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2) begin
            #500 hit = 1'b1;
            #3 hit = 1'b0;
            #497;
        end
        repeat (10) @(negedge clk);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
