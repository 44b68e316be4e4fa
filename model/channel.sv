`timescale 1ns / 1ps

// real-number model of the channel
// v(t) = scale * RC^2 [ Q e^(-t/tau) + w Q e^(-t/tau_tail) ],  tau = tpeak / 2
// plus the same CR-RC2 driven by white charge noise, and a comparator with hysteresis

module channel (
    input  logic tp_strobe,
    input  real  q_fc,
    input  real  charge_fc,
    input  real  vth_mv,
    output logic hit,
    output real  shaper_mv
);

    localparam real STEP_NS = 1.0;
    localparam real ELECTRONS_PER_FC = 6241.5;

    // corner figures
    real gain_mv_fc;
    real tpeak_ns;
    real tail_pct;
    real tail_tau_ns;
    real enc_e;
    real trip_down_mv;
    real trip_up_mv;
    integer seed;

    // coefficients
    real decay;
    real tail_decay;
    real tail_weight;
    real scale;
    real noise_scale;
    int search_steps;

    // state
    real pending_fc;
    real last_charge_fc;
    logic last_strobe;
    real differentiator;
    real tail;
    real integrator1;
    real integrator2;
    real noise_differentiator;
    real noise_integrator1;
    real noise_integrator2;
    real signal_mv;
    real noise_mv;

    // parameter file
    task automatic read_parameters;
        string path;
        string name;
        string line;
        integer file;
        integer found;
        real value;
        integer seen;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "channel: no +params=FILE given");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "channel: no +seed=N given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "channel: cannot open %s", path);
        seen = 0;
        while (!$feof(file)) begin
            line = "";
            found = $fgets(line, file);
            if (found > 0 && line.len() > 1 && line[0] != "#") begin
                found = $sscanf(line, "%s %f", name, value);
                if (found != 2) $fatal(1, "channel: unreadable line in %s: %s", path, line);
                if (name == "gain_mv_fc") begin gain_mv_fc = value; seen |= 1; end
                else if (name == "tpeak_ns") begin tpeak_ns = value; seen |= 2; end
                else if (name == "tail_pct") begin tail_pct = value; seen |= 4; end
                else if (name == "tail_tau_ns") begin tail_tau_ns = value; seen |= 8; end
                else if (name == "enc_e") begin enc_e = value; seen |= 16; end
                else if (name == "trip_down_mv") begin trip_down_mv = value; seen |= 32; end
                else if (name == "trip_up_mv") begin trip_up_mv = value; seen |= 64; end
            end
        end
        $fclose(file);
        if (seen != 127) $fatal(1, "channel: %s lacks parameters (mask %0d of 127)", path, seen);
        if (gain_mv_fc <= 0 || tpeak_ns <= 4 * STEP_NS || tail_tau_ns <= tpeak_ns || enc_e < 0)
            $fatal(1, "channel: parameters out of range in %s", path);

        // a negative hysteresis would make the comparator chatter
        if (trip_up_mv < trip_down_mv) $fatal(1, "channel: negative hysteresis in %s", path);
    endtask

    // step response of the signal path, with a tail of this weight: its value at one step,
    // or with a negative step, the step of its peak
    function automatic real response(input real weight, input int step);
        real cr;
        real slow;
        real rc1;
        real rc2;
        real highest;
        int best;

        cr = 1.0;
        slow = weight;
        rc1 = 0.0;
        rc2 = 0.0;
        highest = 0.0;
        best = 0;
        for (int k = 0; k <= (step < 0 ? search_steps : step); k++) begin
            rc1 = decay * rc1 + (1.0 - decay) * (cr + slow);
            rc2 = decay * rc2 + (1.0 - decay) * rc1;
            cr = decay * cr;
            slow = tail_decay * slow;
            if (rc2 > highest) begin
                highest = rc2;
                best = k;
            end
        end
        return step < 0 ? best : rc2;
    endfunction

    function automatic int peak_step(input real weight);
        return $rtoi(response(weight, -1));
    endfunction

    // coefficients from the corner figures
    // the tail weight is solved so that the response 1 us after its peak is tail_pct of
    // the peak, as the pulse bench measures it; the gain then scales that peak
    task automatic derive;
        real fraction;
        real main_peak;
        real main_later;
        real slow_peak;
        real slow_later;
        real denominator;
        real energy;
        real cr;
        real rc1;
        real rc2;
        int peak;
        int later;

        decay = $exp(-STEP_NS / (tpeak_ns / 2.0));
        search_steps = $rtoi(4.0 * tpeak_ns / STEP_NS);
        tail_decay = $exp(-STEP_NS / tail_tau_ns);
        fraction = tail_pct / 100.0;

        tail_weight = 0.0;
        for (int pass = 0; pass < 3; pass++) begin
            peak = peak_step(tail_weight);
            later = peak + $rtoi(1000.0 / STEP_NS);
            main_peak = response(0.0, peak);
            main_later = response(0.0, later);
            slow_peak = response(1.0, peak) - main_peak;
            slow_later = response(1.0, later) - main_later;
            denominator = slow_later - fraction * slow_peak;
            if (denominator <= 0.0) $fatal(1, "channel: a tail of %f %% cannot be fitted", tail_pct);
            tail_weight = (fraction * main_peak - main_later) / denominator;
        end
        scale = gain_mv_fc / response(tail_weight, peak_step(tail_weight));

        // noise: white charge steps through the same CR-RC2, scaled to the corner's ENC
        energy = 0.0;
        cr = 1.0;
        rc1 = 0.0;
        rc2 = 0.0;
        for (int k = 0; k < 40 * search_steps; k++) begin
            rc1 = decay * rc1 + (1.0 - decay) * cr;
            rc2 = decay * rc2 + (1.0 - decay) * rc1;
            cr = decay * cr;
            energy += rc2 * rc2;
        end
        noise_scale = enc_e / ELECTRONS_PER_FC * gain_mv_fc / $sqrt(energy);
    endtask

    function automatic real gaussian;
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // injections
    always @(tp_strobe) begin
        if (last_strobe === 1'b0 && tp_strobe === 1'b1) pending_fc += q_fc;
        if (last_strobe === 1'b1 && tp_strobe === 1'b0) pending_fc -= q_fc;
        last_strobe = tp_strobe;
    end

    always @(charge_fc) begin
        pending_fc += charge_fc - last_charge_fc;
        last_charge_fc = charge_fc;
    end

    // time steps
    initial begin
        pending_fc = 0.0;
        last_charge_fc = 0.0;
        last_strobe = 1'bx;
        differentiator = 0.0;
        tail = 0.0;
        integrator1 = 0.0;
        integrator2 = 0.0;
        noise_differentiator = 0.0;
        noise_integrator1 = 0.0;
        noise_integrator2 = 0.0;
        hit = 1'b0;
        shaper_mv = 0.0;
        read_parameters;
        derive;

        forever begin
            #(STEP_NS);

            // signal
            differentiator = decay * differentiator + pending_fc;
            tail = tail_decay * tail + tail_weight * pending_fc;
            pending_fc = 0.0;
            integrator1 = decay * integrator1 + (1.0 - decay) * (differentiator + tail);
            integrator2 = decay * integrator2 + (1.0 - decay) * integrator1;
            signal_mv = scale * integrator2;

            // noise
            noise_differentiator = decay * noise_differentiator + gaussian();
            noise_integrator1 = decay * noise_integrator1 + (1.0 - decay) * noise_differentiator;
            noise_integrator2 = decay * noise_integrator2 + (1.0 - decay) * noise_integrator1;
            noise_mv = noise_scale * noise_integrator2;

            shaper_mv = signal_mv + noise_mv;

            // comparator
            if (!hit && shaper_mv > vth_mv - trip_down_mv) hit = 1'b1;
            else if (hit && shaper_mv < vth_mv - trip_up_mv) hit = 1'b0;
        end
    end

endmodule
