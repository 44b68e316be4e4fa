`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 25.0;
    localparam realtime SPACING = 40 * PERIOD;
    localparam realtime WIDTH = 7 * PERIOD;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [7:0] n_strobes = '0;
    logic       tp_strobe;
    logic       busy;
    logic       done;
    logic [7:0] hits;

    // hit source: the model, or a pulse of exact timing
    logic direct = 1'b0;
    logic direct_hit = 1'b0;
    logic model_hit;
    wire  hit = direct ? direct_hit : model_hit;

    real q_fc = 2.0;
    real charge_fc = 0.0;
    real vth_mv = 500.0;
    real shaper_mv;

    int checks = 0;
    int failures = 0;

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

    channel model (
        .tp_strobe(tp_strobe),
        .q_fc(q_fc),
        .charge_fc(charge_fc),
        .vth_mv(vth_mv),
        .hit(model_hit),
        .shaper_mv(shaper_mv)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #5_000_000;
        $fatal(1, "sequencer bench timed out");
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime value, input realtime target);
        return value > target - 0.001 && value < target + 0.001;
    endfunction

    // strobe timing
    int strobes = 0;
    realtime last_rise = 0.0;
    bit watching = 1'b0;

    always @(posedge tp_strobe)
        if (watching) begin
            if (strobes > 0)
                check(near($realtime - last_rise, SPACING),
                      $sformatf("strobe %0d starts %0.3f ns after the one before", strobes, $realtime - last_rise));
            last_rise = $realtime;
            strobes++;
        end

    always @(negedge tp_strobe)
        if (watching)
            check(near($realtime - last_rise, WIDTH),
                  $sformatf("strobe %0d is %0.3f ns wide", strobes - 1, $realtime - last_rise));

    // handshake, sampled between clock edges
    int violations = 0;
    logic       was_busy = 1'b0;
    logic       was_done = 1'b0;
    logic [7:0] was_hits = '0;

    task automatic violation(input string what);
        if (violations < 10)
            $display("fail at %0.1f ns: %s (strobe %b, busy %b, done %b, hits %b)", $realtime, what, tp_strobe, busy, done, hits);
        violations++;
    endtask

    always @(negedge clk) begin
        if (rst_n) begin
            if ((^{tp_strobe, busy, done, hits}) === 1'bx) violation("unknown output");
            if (busy && done) violation("busy and done together");
            if (tp_strobe && !busy) violation("strobe while not busy");
            if (!busy && !was_busy && hits != was_hits) violation("hits changed while idle");
            if (busy && was_busy && hits != was_hits && hits != was_hits + 8'd1) violation("hits stepped by more than one");
            if (was_done && !done && !busy) violation("done fell without a start");
            if (was_busy && !busy && !done) violation("busy fell without done");
        end
        was_busy = busy;
        was_done = done;
        was_hits = hits;
    end

    int model_fires = 0;

    always @(posedge model_hit) model_fires++;

    // direct hits, timed from the first strobe of a burst
    realtime pulse_at[0:599];
    realtime pulse_width[0:599];
    int pulses = 0;

    task automatic pulse(input realtime at, input realtime width);
        pulse_at[pulses] = at;
        pulse_width[pulses] = width;
        pulses++;
    endtask

    task automatic every_window(input int n, input realtime at, input realtime width);
        for (int k = 0; k < n; k++) pulse(k * SPACING + at, width);
    endtask

    task automatic play;
        realtime origin;
        @(posedge tp_strobe);
        origin = $realtime;
        for (int i = 0; i < pulses; i++) begin
            #(origin + pulse_at[i] - $realtime) direct_hit = 1'b1;
            #(pulse_width[i]) direct_hit = 1'b0;
        end
        pulses = 0;
    endtask

    // one burst, started on a falling clock edge and left on one
    task automatic burst(input int n, input int expected, input string name);
        int cycles;
        int previous;
        previous = violations;
        strobes = 0;
        watching = 1'b1;
        n_strobes = n;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        n_strobes = 8'hxx;
        check(busy && !done && hits == 0, $sformatf("%s: busy %b, done %b, hits %0d after start", name, busy, done, hits));

        cycles = 0;
        while (busy && cycles < 40 * n + 10) begin
            cycles++;
            @(negedge clk);
        end
        watching = 1'b0;
        n_strobes = '0;

        check(done && !busy, $sformatf("%s: no done", name));
        check(cycles == 40 * n + 2, $sformatf("%s: busy for %0d cycles, expected %0d", name, cycles, 40 * n + 2));
        check(strobes == n, $sformatf("%s: %0d strobes, expected %0d", name, strobes, n));
        check(hits == expected, $sformatf("%s: %0d hits, expected %0d", name, hits, expected));
        check(violations == previous, $sformatf("%s: handshake broken", name));
    endtask

    task automatic direct_burst(input int n, input int expected, input string name);
        realtime finished;
        direct = 1'b1;
        fork
            if (pulses > 0) play();
            begin
                burst(n, expected, name);
                finished = $realtime;
            end
        join
        if ($realtime != finished) @(negedge clk);
    endtask

    task automatic model_burst(input int n, input real threshold, input int expected, input string name);
        direct = 1'b0;
        vth_mv = threshold;
        idle(20);
        burst(n, expected, name);
        idle(40);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    initial begin
        int fires;

        // rst_n falls from x so that the asynchronous resets see an edge
        #2 rst_n = 1'b0;
        idle(4);
        #3 rst_n = 1'b1;
        idle(2);
        check(!tp_strobe && !busy && !done && hits == 0, "outputs not idle after reset");

        // through the model: 2 fC is 240 mV at the shaper
        q_fc = 2.0;
        model_burst(8, 60.0, 8, "2 fC, 60 mV");
        model_burst(8, 120.0, 8, "2 fC, 120 mV");
        model_burst(8, 400.0, 0, "2 fC, 400 mV");
        model_burst(8, 600.0, 0, "2 fC, 600 mV");
        model_burst(1, 120.0, 1, "one strobe, 2 fC, 120 mV");
        model_burst(255, 120.0, 255, "255 strobes, 2 fC, 120 mV");

        // an external charge while idle fires the comparator, and is not counted
        vth_mv = 120.0;
        idle(10);
        fires = model_fires;
        charge_fc = 2.0;
        idle(20);
        check(model_fires > fires, "the model did not answer an external charge");
        check(hits == 255 && done, "an external charge while idle changed the count");
        idle(80);
        vth_mv = 500.0;

        // short hits
        every_window(10, 503.0, 3.0);
        direct_burst(10, 10, "3 ns hit in every window");
        pulse(503.0, 3.0);
        pulse(2 * SPACING + 251.0, 3.0);
        pulse(3 * SPACING + 777.0, 3.0);
        pulse(7 * SPACING + 64.0, 1.0);
        direct_burst(10, 4, "short hits in windows 0, 2, 3 and 7");
        direct_burst(1, 0, "one strobe, no hit");
        pulse(503.0, 3.0);
        direct_burst(1, 1, "one strobe, 3 ns hit");

        // several hits in a window
        for (int k = 0; k < 5; k++) begin
            pulse(k * SPACING + 200.0, 3.0);
            pulse(k * SPACING + 700.0, 3.0);
        end
        direct_burst(5, 5, "two hits in every window");
        for (int k = 0; k < 3; k++)
            for (int i = 0; i < 5; i++) pulse(k * SPACING + 120.0 + 4.0 * i, 2.0);
        direct_burst(3, 3, "five 2 ns hits in every window");
        every_window(3, 100.0, 800.0);
        direct_burst(3, 3, "800 ns hit in every window");
        pulse(100.0, 2000.0);
        direct_burst(4, 1, "hit held for two windows");

        // window edges
        pulse(960.0, 100.0);
        direct_burst(4, 1, "hit across the first edge");
        pulse(503.0, 3.0);
        pulse(960.0, 100.0);
        direct_burst(4, 1, "hit, then a hit across the edge");
        pulse(960.0, 100.0);
        pulse(SPACING + 500.0, 3.0);
        direct_burst(4, 2, "hit across the edge, then a hit in the next window");
        pulse(SPACING + 5.0, 3.0);
        direct_burst(2, 1, "hit 5 ns after a strobe");
        pulse(SPACING + 10.0, 200.0);
        direct_burst(2, 1, "hit from 10 ns after a strobe, held over the first clock");
        pulse(SPACING + 960.0, 3.0);
        direct_burst(2, 1, "hit in the second last cycle of the last window");
        pulse(SPACING + 985.0, 3.0);
        direct_burst(2, 0, "hit in the cleared cycle before the end");
        pulse(985.0, 3.0);
        pulse(SPACING + 500.0, 3.0);
        direct_burst(2, 1, "hit in the cleared cycle before a strobe");

        // hits after the last window are counted in neither burst
        direct = 1'b1;
        pulse(2 * SPACING + 5.0, 3.0);
        pulse(2 * SPACING + 30.0, 3.0);
        fork
            play();
            begin
                burst(2, 0, "hits after the last window");
                burst(1, 0, "burst straight after hits past the last window");
            end
        join
        idle(2);

        // hits while idle
        idle(3);
        #4 direct_hit = 1'b1;
        #3 direct_hit = 1'b0;
        #40 direct_hit = 1'b1;
        #60 direct_hit = 1'b0;
        idle(4);
        check(hits == 0 && done && !busy, "hits while idle changed the outputs");

        // no strobe
        every_window(3, 503.0, 3.0);
        direct_burst(3, 3, "three strobes before none");
        burst(0, 0, "no strobe");

        // 255 hits, the most that 255 windows can give, so the count never needs to saturate
        every_window(255, 503.0, 3.0);
        direct_burst(255, 255, "255 strobes, a hit in every window");

        // start and a new n_strobes while busy are ignored
        every_window(6, 503.0, 3.0);
        fork
            play();
            burst(6, 6, "start while busy");
            begin
                #(2 * SPACING + 10.0);
                @(negedge clk);
                start = 1'b1;
                n_strobes = 8'd3;
                @(negedge clk);
                start = 1'b0;
                check(busy && !done && hits == 2, "start while busy changed the outputs");
            end
        join
        idle(5);

        // a start held for three cycles gives one burst, and done stays until the next start
        every_window(1, 503.0, 3.0);
        fork
            play();
            begin
                n_strobes = 8'd1;
                start = 1'b1;
                idle(3);
                start = 1'b0;
                check(busy && !done && hits == 0, "a start of three cycles did not begin a burst");
            end
        join
        idle(45);
        check(done && !busy && hits == 1, "the burst of a start of three cycles did not end with one hit");
        idle(100);
        check(done && !busy && !tp_strobe && hits == 1, "done or hits did not hold until the next start");

        // reset in the middle of a burst
        every_window(3, 503.0, 3.0);
        fork
            play();
            begin
                strobes = 0;
                watching = 1'b1;
                n_strobes = 8'd5;
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                wait (strobes == 3);
                watching = 1'b0;
                #60;
                check(tp_strobe && busy && hits == 2, "burst before reset not under way");
                rst_n = 1'b0;
                #1;
                check(!tp_strobe && !busy && !done && hits == 0, "outputs not idle at once in reset");
                idle(4);
                check(!tp_strobe && !busy && !done && hits == 0, "outputs not idle while reset is held");
            end
        join
        idle(SPACING / PERIOD);
        check(!tp_strobe && !busy && !done && hits == 0, "outputs changed while reset is held");
        #3 rst_n = 1'b1;
        idle(3);
        check(!tp_strobe && !busy && !done && hits == 0, "outputs not idle after reset");
        every_window(3, 503.0, 3.0);
        direct_burst(3, 3, "burst after a reset in a burst");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
