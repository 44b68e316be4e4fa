`timescale 1ns / 1ps

// peak of the model's response to one charge, from the mean of many noisy pulses

module amplitude_tb;

    localparam int PULSES = 128;
    localparam int SPACING_NS = 5000;
    localparam int WINDOW_NS = 500;

    logic strobe;
    real q_fc;
    real charge_fc;
    real vth_mv;
    logic hit;
    real shaper_mv;
    real step_fc;
    real sum_mv[WINDOW_NS];
    real peak_mv;

    channel dut (
        .tp_strobe(strobe),
        .q_fc(q_fc),
        .charge_fc(charge_fc),
        .vth_mv(vth_mv),
        .hit(hit),
        .shaper_mv(shaper_mv)
    );

    initial begin
        if (!$value$plusargs("charge_fc=%f", step_fc)) $fatal(1, "amplitude_tb: no +charge_fc= given");
        strobe = 1'b0;
        q_fc = 0.0;
        charge_fc = 0.0;

        // threshold out of reach, so the comparator stays quiet
        vth_mv = 1.0e6;
        for (int k = 0; k < WINDOW_NS; k++) sum_mv[k] = 0.0;

        // noise settles
        #(2000);

        for (int pulse = 0; pulse < PULSES; pulse++) begin
            charge_fc = charge_fc + step_fc;
            for (int k = 0; k < WINDOW_NS; k++) begin
                #1;
                sum_mv[k] = sum_mv[k] + shaper_mv;
            end
            #(SPACING_NS - WINDOW_NS);
        end

        peak_mv = sum_mv[0];
        for (int k = 1; k < WINDOW_NS; k++)
            if (sum_mv[k] > peak_mv) peak_mv = sum_mv[k];
        $display("peak_mv = %.6g", peak_mv / PULSES);
        $finish;
    end

endmodule
