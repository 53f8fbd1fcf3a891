`timescale 1ns / 1ps

module sicapo_model (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,
    input  real        slope,
    output logic [9:0] d,
    output logic       dv
);

    localparam real VR = 0.8;
    localparam integer PARAMETER_COUNT = 40;

    real front_gain, front_cubic;
    real front_offset [-3:3];
    real flash_trip [1:6];
    real mdac_tau, flash_tau;
    real front_noise, front_ktc;
    real stage_gain, stage_cubic, stage_noise, stage_ktc, stage_cap_sigma;
    real stage_offset [-1:1];
    real half_gain, half_cubic, half_noise, half_ktc, half_cap_sigma;
    real half_offset [-1:1];
    real stage_trip_low, stage_trip_high;
    real last_trip [1:3];

    // Each stage cell draws its own capacitor ratio under +mismatch=SEED, and noise is
    // drawn under +noise=SEED from a stream of its own, so that the noise leaves the
    // mismatch draw unchanged. Without them the model is the nominal circuit, quiet.
    integer mismatch_seed, noise_seed;
    logic   mismatch_on, noise_on;
    real    ratio_error [2:7];

    initial begin
        read_parameters();
        mismatch_on = $value$plusargs("mismatch=%d", mismatch_seed);
        noise_on = $value$plusargs("noise=%d", noise_seed);
        for (int stage = 2; stage <= 7; stage++)
            ratio_error[stage] = mismatch(stage <= 3 ? stage_cap_sigma : half_cap_sigma);
    end

    function automatic real mismatch(input real sigma);
        return mismatch_on ? sigma * $dist_normal(mismatch_seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    function automatic real noise(input real rms);
        return noise_on ? rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    // residue of a flip-around MDAC from its ideal value u
    function automatic real residue(input real gain, input real cubic, input real offset, input real u);
        return gain * u + cubic * u * u * u + offset;
    endfunction

    // stage 1, sampled as CLK falls
    real mdac_held, flash_held, input_noise, residue1;
    integer digit1;
    logic [5:0] stage1;

    always @(negedge clk or posedge pd)
        if (pd) begin
            residue1 = 0.0;
            stage1 <= '0;
        end else begin
            // A first-order sampling network lags a smooth input by its time constant.
            mdac_held = vin - mdac_tau * slope;
            flash_held = vin - flash_tau * slope;

            digit1 = -3;
            for (int comparator = 1; comparator <= 6; comparator++)
                if (flash_held > flash_trip[comparator])
                    digit1++;

            input_noise = noise(front_ktc) + noise(front_noise);
            residue1 = residue(front_gain, front_cubic, front_offset[digit1],
                               4.0 * (mdac_held + input_noise) - digit1 * VR);
            stage1 <= #1 thermometer6(digit1 + 3);
        end

    function automatic logic [5:0] thermometer6(input integer count);
        return 6'((1 << count) - 1);
    endfunction

    // stages 2 to 7, each sampling its predecessor's residue as its own phase ends
    real residue_in [2:7];
    real residue_out [2:7];
    integer digit [2:7];
    logic [1:0] stage_bits [2:7];
    logic [1:0] last_bits [8:8];

    assign residue_in[2] = residue1;
    for (genvar stage = 2; stage <= 7; stage++) begin : stages
        if (stage < 7)
            assign residue_in[stage + 1] = residue_out[stage];

        // even stages sample as CLK rises, odd stages as it falls
        wire sample_edge = (stage % 2 == 0) ? clk : ~clk;

        always @(posedge sample_edge or posedge pd)
            if (pd) begin
                residue_out[stage] = 0.0;
                stage_bits[stage] <= '0;
            end else
                convert_stage(stage);
    end

    task automatic convert_stage(input integer stage);
        real held, u, ratio;
        logic full;

        full = stage <= 3;
        held = residue_in[stage] + noise(full ? stage_ktc : half_ktc) + noise(full ? stage_noise : half_noise);

        digit[stage] = -1 + (residue_in[stage] > stage_trip_low) + (residue_in[stage] > stage_trip_high);

        // flip-around gain 1 + Cs/Cf, DAC step Cs/Cf x VR
        ratio = 1.0 + ratio_error[stage];
        u = (1.0 + ratio) * held - ratio * digit[stage] * VR;
        residue_out[stage] = full
            ? residue(stage_gain, stage_cubic, stage_offset[digit[stage]], u)
            : residue(half_gain, half_cubic, half_offset[digit[stage]], u);
        stage_bits[stage] <= #1 2'((1 << (digit[stage] + 1)) - 1);
    endtask

    // stage 8, the 2-bit flash, samples as CLK rises
    logic [2:0] stage8;
    integer last_count;

    always @(posedge clk or posedge pd)
        if (pd)
            stage8 <= '0;
        else begin
            last_count = 0;
            for (int comparator = 1; comparator <= 3; comparator++)
                if (residue_out[7] > last_trip[comparator])
                    last_count++;
            stage8 <= #1 3'((1 << last_count) - 1);
        end

    sicapo_ctrl control (
        .clk    (clk),
        .pd     (pd),
        .stage1 (stage1),
        .stage2 (stage_bits[2]),
        .stage3 (stage_bits[3]),
        .stage4 (stage_bits[4]),
        .stage5 (stage_bits[5]),
        .stage6 (stage_bits[6]),
        .stage7 (stage_bits[7]),
        .stage8 (stage8),
        .d      (d),
        .dv     (dv)
    );

    task automatic read_parameters();
        string path;
        logic [8*32:1] name;
        integer file, count, read;
        real value;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "sicapo_model: no +parameters file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sicapo_model: cannot open %s", path);

        count = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%s %f\n", name, value);
            if (read != 2)
                $fatal(1, "sicapo_model: unreadable line in %s", path);
            set_parameter(name, value);
            count++;
        end
        $fclose(file);
        if (count != PARAMETER_COUNT)
            $fatal(1, "sicapo_model: %0d parameters in %s, expected %0d", count, path, PARAMETER_COUNT);
    endtask

    task automatic set_parameter(input logic [8*32:1] name, input real value);
        case (name)
            "front_gain":      front_gain = value;
            "front_cubic":     front_cubic = value;
            "front_offset_m3": front_offset[-3] = value;
            "front_offset_m2": front_offset[-2] = value;
            "front_offset_m1": front_offset[-1] = value;
            "front_offset_0":  front_offset[0] = value;
            "front_offset_p1": front_offset[1] = value;
            "front_offset_p2": front_offset[2] = value;
            "front_offset_p3": front_offset[3] = value;
            "flash_trip_1":    flash_trip[1] = value;
            "flash_trip_2":    flash_trip[2] = value;
            "flash_trip_3":    flash_trip[3] = value;
            "flash_trip_4":    flash_trip[4] = value;
            "flash_trip_5":    flash_trip[5] = value;
            "flash_trip_6":    flash_trip[6] = value;
            "mdac_tau":        mdac_tau = value;
            "flash_tau":       flash_tau = value;
            "front_noise":     front_noise = value;
            "front_ktc":       front_ktc = value;
            "stage_gain":      stage_gain = value;
            "stage_cubic":     stage_cubic = value;
            "stage_offset_m1": stage_offset[-1] = value;
            "stage_offset_0":  stage_offset[0] = value;
            "stage_offset_p1": stage_offset[1] = value;
            "stage_noise":     stage_noise = value;
            "stage_ktc":       stage_ktc = value;
            "stage_cap_sigma": stage_cap_sigma = value;
            "half_gain":       half_gain = value;
            "half_cubic":      half_cubic = value;
            "half_offset_m1":  half_offset[-1] = value;
            "half_offset_0":   half_offset[0] = value;
            "half_offset_p1":  half_offset[1] = value;
            "half_noise":      half_noise = value;
            "half_ktc":        half_ktc = value;
            "half_cap_sigma":  half_cap_sigma = value;
            "stage_trip_low":  stage_trip_low = value;
            "stage_trip_high": stage_trip_high = value;
            "last_trip_1":     last_trip[1] = value;
            "last_trip_2":     last_trip[2] = value;
            "last_trip_3":     last_trip[3] = value;
            default:           $fatal(1, "sicapo_model: unknown parameter %s", name);
        endcase
    endtask

endmodule
