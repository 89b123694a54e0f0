// Real-number model of the petwake receive chain, evaluated once per sample at fs.
module petwake_model (
    input  logic clk,        // sampling clock; every rising edge is one sample
    input  logic en,
    input  logic rf_on,      // OOK envelope of the RF tone
    output logic data_plus,  // decision with the offset at +offset_v
    output logic data_minus, // decision with the offset at -offset_v
    output real  time_s,     // time of the latest sample
    output real  period_s,
    output real  if_v,       // IF4, differential
    output real  rf_level_v  // tone amplitude at the sampler input
);

    localparam real PI        = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  STAGES    = 4;

    // PARAMETERS
    // Every figure comes in as a plusarg and none has a default, so a run without a complete parameter set stops.
    real fs_hz, rf_hz, rf_amplitude_v;
    real track_window, track_bandwidth_hz, aperture_gain, hold_noise_gain;
    real if_stage_gain_db, if_highpass_hz, if4_highpass_hz, if_lowpass_hz;
    real feedthrough_v;
    real detector_gain, detector_knee_v, detector_bandwidth_hz;
    real bbamp_gain, bbamp_bandwidth_hz;
    real threshold_v, offset_v;
    real start_time_s, ready_delay_s;
    real temperature_k, sample_cap_f, source_noise_vhz, if_noise_vhz;
    int  noise_seed;

    task automatic require(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "petwake_model: +%s=<value> is missing", name);
    endtask

    // COEFFICIENTS
    real track_gain, track_phase, track_memory, window_cycles, rf_cycles_per_sample;
    real track_cos, track_sin;
    real stage_gain, lowpass_pole;
    real highpass_pole [STAGES];
    real highpass_mid  [STAGES];
    real detector_pole, bbamp_pole, start_decay;
    real sampler_sigma, if_sigma, feedthrough_power;

    initial begin
        require("fs_hz", fs_hz);
        require("rf_hz", rf_hz);
        require("rf_amplitude_v", rf_amplitude_v);
        require("track_window", track_window);
        require("track_bandwidth_hz", track_bandwidth_hz);
        require("aperture_gain", aperture_gain);
        require("hold_noise_gain", hold_noise_gain);
        require("if_stage_gain_db", if_stage_gain_db);
        require("if_highpass_hz", if_highpass_hz);
        require("if4_highpass_hz", if4_highpass_hz);
        require("if_lowpass_hz", if_lowpass_hz);
        require("feedthrough_v", feedthrough_v);
        require("detector_gain", detector_gain);
        require("detector_knee_v", detector_knee_v);
        require("detector_bandwidth_hz", detector_bandwidth_hz);
        require("bbamp_gain", bbamp_gain);
        require("bbamp_bandwidth_hz", bbamp_bandwidth_hz);
        require("threshold_v", threshold_v);
        require("offset_v", offset_v);
        require("start_time_s", start_time_s);
        require("ready_delay_s", ready_delay_s);
        require("temperature_k", temperature_k);
        require("sample_cap_f", sample_cap_f);
        require("source_noise_vhz", source_noise_vhz);
        require("if_noise_vhz", if_noise_vhz);
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            $fatal(1, "petwake_model: +noise_seed=<value> is missing");

        period_s   = 1.0 / fs_hz;
        rf_level_v = rf_amplitude_v;

        // Track-and-hold as a first-order RC of bandwidth track_bandwidth_hz, closed for track_window of each period
        track_gain    = 1.0 / $sqrt(1.0 + (rf_hz / track_bandwidth_hz) ** 2);
        track_phase   = $atan(rf_hz / track_bandwidth_hz);
        track_memory  = $exp(-2.0 * PI * track_bandwidth_hz * track_window * period_s);
        window_cycles = rf_hz * track_window * period_s;
        rf_cycles_per_sample = rf_hz * period_s;

        // x(t_k) - a x(t_k - w / fs) of the tone x = A g cos(2 pi f_RF t - phase), expanded about one angle so
        // that each sample takes one sine and one cosine
        track_cos = rf_amplitude_v * track_gain * (1.0 - track_memory * $cos(2.0 * PI * window_cycles));
        track_sin = -rf_amplitude_v * track_gain * track_memory * $sin(2.0 * PI * window_cycles);

        // Step-invariant poles, exact for the held staircase that the IF stages see
        // IF1 to IF3 keep their couplings, and IF4 cuts the low band with its own corner.
        stage_gain    = 10.0 ** (if_stage_gain_db / 20.0);
        for (int i = 0; i < STAGES; i++) begin
            real corner_hz;
            corner_hz        = (i == STAGES - 1) ? if4_highpass_hz : if_highpass_hz;
            highpass_pole[i] = $exp(-2.0 * PI * corner_hz * period_s);
            highpass_mid[i]  = $exp(-PI * corner_hz * period_s);
        end
        lowpass_pole  = $exp(-2.0 * PI * if_lowpass_hz * period_s);
        detector_pole = $exp(-2.0 * PI * detector_bandwidth_hz * period_s);
        bbamp_pole    = $exp(-2.0 * PI * bbamp_bandwidth_hz * period_s);
        start_decay   = $exp(-period_s / start_time_s);

        // NOISE ESTIMATE
        // This is an estimate, because ngspice devices are silent in transient and it has no periodic noise analysis.
        // Each held sample carries the kT/Cs of both hold capacitors and the source noise density folded from the
        // tracking noise bandwidth (pi/2 f_track). The IF input noise density is white over 0 to fs/2.
        sampler_sigma = $sqrt(2.0 * BOLTZMANN * temperature_k / sample_cap_f
                              + source_noise_vhz ** 2 * PI / 2.0 * track_bandwidth_hz);
        if_sigma      = if_noise_vhz * $sqrt(fs_hz / 2.0);

        // The fs tone at IF4 is constant in the sample sequence, so it enters the detector as its mean square.
        feedthrough_power = feedthrough_v ** 2 / 2.0;
    end

    // NOISE GENERATOR
    // xorshift64* with a fixed seed, Box-Muller for normal deviates
    logic [63:0] noise_state;
    real         spare_normal;
    logic        spare_valid;

    initial begin
        noise_state = 64'h9e3779b97f4a7c15 ^ 64'(noise_seed);
        spare_valid = 1'b0;
    end

    function automatic real uniform();
        logic [63:0] product;
        noise_state = noise_state ^ (noise_state >> 12);
        noise_state = noise_state ^ (noise_state << 25);
        noise_state = noise_state ^ (noise_state >> 27);
        product     = noise_state * 64'h2545f4914f6cdd1d;
        return (real'(product >> 11) + 0.5) * (2.0 ** -53);
    endfunction

    function automatic real normal();
        real radius, angle;
        if (spare_valid) begin
            spare_valid = 1'b0;
            return spare_normal;
        end
        radius       = $sqrt(-2.0 * $ln(uniform()));
        angle        = 2.0 * PI * uniform();
        spare_normal = radius * $sin(angle);
        spare_valid  = 1'b1;
        return radius * $cos(angle);
    endfunction

    // CHAIN STATE
    longint unsigned sample_count = 0;
    real enable_time_s;
    real bias_remaining;
    real held;
    real stage_in  [STAGES];
    real stage_hp  [STAGES];
    real stage_out [STAGES];
    real detector, bbamp_first, bbamp_out;
    real comparator_plus, comparator_minus;
    logic ready;

    always @(posedge clk) begin
        real cycles, angle, drive, tracked, if_in, power, law, bias;

        sample_count = sample_count + 1;
        time_s       = real'(sample_count) * period_s;

        if (!en) begin
            // POWER-DOWN
            enable_time_s  = time_s;
            bias_remaining = 1.0;
            held           = 0.0;
            for (int i = 0; i < STAGES; i++) begin
                stage_in[i]  = 0.0;
                stage_hp[i]  = 0.0;
                stage_out[i] = 0.0;
            end
            if_v          = 0.0;
            detector      = 0.0;
            bbamp_first   = 0.0;
            bbamp_out     = 0.0;
            comparator_plus  = -1.0;
            comparator_minus = -1.0;
            ready        <= 1'b0;
        end else begin
            // BIAS START-UP
            bias_remaining = bias_remaining * start_decay;
            bias           = 1.0 - bias_remaining;
            ready         <= (time_s - enable_time_s) >= ready_delay_s;

            // SAMPLER
            // The RF phase is taken modulo one cycle so that it stays exact over long runs.
            cycles  = real'(sample_count) * rf_cycles_per_sample;
            cycles  = cycles - $floor(cycles);
            drive   = rf_on ? 1.0 : 0.0;
            angle   = 2.0 * PI * cycles - track_phase;
            tracked = drive * (track_cos * $cos(angle) + track_sin * $sin(angle));
            held    = track_memory * held + tracked;

            // IF CHAIN
            // The model reads IF4 once per sample, at the end of each hold, where the held staircase shows neither
            // the hold's aperture (the IF component of a (1 - track_window) T pulse, sin(x)/x) nor the stages'
            // roll-off at the IF. aperture_gain, given per run for its IF, scales the held sample so that the IF4
            // samples carry the amplitude of the continuous IF4 tone that the detector sees. The held noise is white
            // over all frequencies, so hold_noise_gain scales it to the power of the continuous staircase through
            // the stages instead, the same for every IF.
            if_in = bias * (aperture_gain * held + hold_noise_gain * sampler_sigma * normal()) + if_sigma * normal();
            // The coupling output is taken half a period after each step of the held input. Read at the end of
            // the period it would lose about 0.3 dB a stage at a 2 MHz corner, which the continuous stage does not.
            for (int i = 0; i < STAGES; i++) begin
                stage_hp[i]  = highpass_pole[i] * stage_hp[i] + if_in - stage_in[i];
                stage_in[i]  = if_in;
                stage_out[i] = lowpass_pole * stage_out[i]
                             + (1.0 - lowpass_pole) * stage_gain * highpass_mid[i] * stage_hp[i];
                if_in        = stage_out[i];
            end

            if_v = if_in;

            // DETECTOR
            // Square law that turns towards linear above the knee
            power    = if_in ** 2 + feedthrough_power;
            law      = detector_gain * power / (1.0 + $sqrt(power) / detector_knee_v);
            detector = detector_pole * detector + (1.0 - detector_pole) * law;

            // BASEBAND AMPLIFIER
            bbamp_first = bbamp_pole * bbamp_first + (1.0 - bbamp_pole) * detector;
            bbamp_out   = bbamp_pole * bbamp_out + (1.0 - bbamp_pole) * bbamp_gain * bbamp_first;

            // THRESHOLD AND OFFSET
            // Both are referred to the detector output, and the threshold starts with the bias. One signal path
            // feeds two decisions, the offset added at + and at - offset_v.
            comparator_plus  = bbamp_out - bbamp_gain * (bias * threshold_v - offset_v);
            comparator_minus = bbamp_out - bbamp_gain * (bias * threshold_v + offset_v);
        end
    end

    // COMPARATORS
    // StrongARM latches deciding on the rising edge of their clk_cmp, held low in power-down
    logic decision_plus, decision_minus;
    logic clk_cmp_plus, clk_cmp_minus;

    always @(posedge clk_cmp_plus or negedge en)
        if (!en) decision_plus <= 1'b0;
        else     decision_plus <= comparator_plus > 0.0;

    always @(posedge clk_cmp_minus or negedge en)
        if (!en) decision_minus <= 1'b0;
        else     decision_minus <= comparator_minus > 0.0;

    // CONTROL LOGIC
    // One instance a decision, since the logic retimes each decision on its own.
    logic ctrl_plus_data, ctrl_minus_data;

    petwake_ctrl ctrl_plus (
        .clk     (clk),
        .en      (en),
        .ready   (ready),
        .cmp     (decision_plus),
        .clk_cmp (clk_cmp_plus),
        .data    (ctrl_plus_data)
    );

    petwake_ctrl ctrl_minus (
        .clk     (clk),
        .en      (en),
        .ready   (ready),
        .cmp     (decision_minus),
        .clk_cmp (clk_cmp_minus),
        .data    (ctrl_minus_data)
    );

    assign data_plus  = ctrl_plus_data & en;
    assign data_minus = ctrl_minus_data & en;

endmodule
