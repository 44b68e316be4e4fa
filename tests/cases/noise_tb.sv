`timescale 1ns / 1ps

// rms of the model's output with no charge

module noise_tb;

    logic strobe = 1'b0;
    real q_fc = 0.0;
    real charge_fc = 0.0;
    real vth_mv = 1.0e6;
    logic hit;
    real shaper_mv;
    real sum;
    real square;

    channel dut (
        .tp_strobe(strobe),
        .q_fc(q_fc),
        .charge_fc(charge_fc),
        .vth_mv(vth_mv),
        .hit(hit),
        .shaper_mv(shaper_mv)
    );

    initial begin
        sum = 0.0;
        square = 0.0;
        #2000;
        repeat (400000) begin
            #1;
            sum += shaper_mv;
            square += shaper_mv * shaper_mv;
        end
        $display("rms_mv = %.6g", $sqrt(square / 400000 - (sum / 400000) ** 2));
        $finish;
    end

endmodule
