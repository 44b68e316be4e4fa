`timescale 1ns / 1ps

// threshold scan at one test-pulse charge: the sequencer fires a burst at each threshold
// and its hit count is written out, one line a threshold

module scan_tb;

    logic clk;
    logic rst_n;
    logic start;
    logic [7:0] n_strobes;
    logic hit;
    logic tp_strobe;
    logic busy;
    logic done;
    logic [7:0] hits;

    real q_fc;
    real charge_fc;
    real vth_mv;
    real shaper_mv;

    real from_mv;
    real step_mv;
    integer points;
    integer strobes;
    string path;
    integer file;

    sequencer sequencer (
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

    channel channel (
        .tp_strobe(tp_strobe),
        .q_fc(q_fc),
        .charge_fc(charge_fc),
        .vth_mv(vth_mv),
        .hit(hit),
        .shaper_mv(shaper_mv)
    );

    // 40 MHz
    initial clk = 1'b0;
    always #12.5 clk = ~clk;

    initial begin
        if (!$value$plusargs("charge_fc=%f", q_fc)) $fatal(1, "scan_tb: no +charge_fc=");
        if (!$value$plusargs("from_mv=%f", from_mv)) $fatal(1, "scan_tb: no +from_mv=");
        if (!$value$plusargs("step_mv=%f", step_mv)) $fatal(1, "scan_tb: no +step_mv=");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "scan_tb: no +points=");
        if (!$value$plusargs("strobes=%d", strobes)) $fatal(1, "scan_tb: no +strobes=");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "scan_tb: no +out=");
        if (strobes < 1 || strobes > 255 || points < 2) $fatal(1, "scan_tb: bad scan size");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "scan_tb: cannot write %s", path);
        $fdisplay(file, "charge_fc %.6g", q_fc);

        charge_fc = 0.0;
        vth_mv = from_mv;
        start = 1'b0;
        n_strobes = strobes[7:0];
        rst_n = 1'b0;
        #100 rst_n = 1'b1;

        // noise settles
        #2000;

        for (int point = 0; point < points; point++) begin
            vth_mv = from_mv + point * step_mv;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            wait (done);
            $fdisplay(file, "%.6g %0d %0d", vth_mv, strobes, hits);
            #1000;
        end
        $fclose(file);
        $finish;
    end

endmodule
