// rodqcc real-number model

`timescale 1ns/1fs

module rodqcc_model (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    // vpre sets the gates only between the selects, so it does not move the model's decision.
    input  real  vpre,
    input  logic cs_reset,
    input  logic out_reset,
    input  logic transfer,
    input  logic own_input,
    input  logic latch,
    output logic out,
    output logic out_b
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real ELECTRON_CHARGE = 1.602176634e-19;
    localparam real SECOND = 1.0e9;
    localparam int P = 0;
    localparam int N = 1;

    // parameters from the fit
    real temperature;
    real supply;
    real slope_factor;
    real sampling_capacitance;
    real output_capacitance;
    real drain_feedback;
    real soft_reset_origin;
    real soft_reset_vsg;
    real soft_reset_current;
    real reset_level;
    real cs_reset_delay;
    real own_input_delay;
    real other_input_delay;
    real out_reset_delay;
    real transfer_on_delay;
    real transfer_off_delay;
    real latch_aperture;
    real latch_delay;
    real latch_regeneration;
    real latch_reference;
    real latch_offset;
    real input_offset;
    real input_noise;

    real thermal_voltage;
    real feedback_rate;
    integer seed;

    // phases as the preamp sees them after the drivers
    logic cs_reset_d = 1'b0;
    logic sel_own = 1'b0;
    logic released = 1'b0;
    logic conducting = 1'b0;

    // state of each half
    real age [0:1];
    real charge [0:1];
    real vout [0:1];
    real cs_voltage [0:1];
    real gate [0:1];
    bit  subthreshold [0:1];
    real last_time;

    // decision
    real noise_sample = 0.0;
    real sample_p = 0.0;
    real sample_n = 0.0;
    real latch_input = 0.0;
    integer decisions = 0;

    // read one parameter file of name-value lines
    string names [$];
    real values [$];

    function automatic real parameter_value(input string name);
        foreach (names[index])
            if (names[index] == name)
                return values[index];
        $fatal(1, "rodqcc_model: parameter %s missing from the parameter file", name);
        return 0.0;
    endfunction

    task automatic read_parameters();
        string path;
        string line;
        string name;
        real value;
        integer file;
        integer count;

        if (!$value$plusargs("rodqcc_params=%s", path))
            $fatal(1, "rodqcc_model: no +rodqcc_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rodqcc_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            count = $sscanf(line, "%s %g", name, value);
            if (count != 2)
                $fatal(1, "rodqcc_model: unreadable line in %s: %s", path, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);

        temperature = parameter_value("temperature");
        supply = parameter_value("supply");
        slope_factor = parameter_value("slope_factor");
        sampling_capacitance = parameter_value("sampling_capacitance");
        output_capacitance = parameter_value("output_capacitance");
        drain_feedback = parameter_value("drain_feedback");
        soft_reset_origin = parameter_value("soft_reset_origin");
        soft_reset_vsg = parameter_value("soft_reset_vsg");
        soft_reset_current = parameter_value("soft_reset_current");
        reset_level = parameter_value("reset_level");
        cs_reset_delay = parameter_value("cs_reset_delay");
        own_input_delay = parameter_value("own_input_delay");
        other_input_delay = parameter_value("other_input_delay");
        out_reset_delay = parameter_value("out_reset_delay");
        transfer_on_delay = parameter_value("transfer_on_delay");
        transfer_off_delay = parameter_value("transfer_off_delay");
        latch_aperture = parameter_value("latch_aperture");
        latch_delay = parameter_value("latch_delay");
        latch_regeneration = parameter_value("latch_regeneration");
        latch_reference = parameter_value("latch_reference");
        latch_offset = parameter_value("latch_offset");
        input_offset = parameter_value("input_offset");
        input_noise = parameter_value("input_noise");

        if (slope_factor <= 0.0 || sampling_capacitance <= 0.0 || output_capacitance <= 0.0
            || temperature <= 0.0 || soft_reset_current <= 0.0 || latch_reference <= 0.0)
            $fatal(1, "rodqcc_model: a capacitance, the slope factor, the temperature, the soft-reset current or the latch reference is not positive in %s", path);
    endtask

    initial begin
        read_parameters();
        if (!$value$plusargs("rodqcc_seed=%d", seed))
            seed = 1;
        thermal_voltage = BOLTZMANN * temperature / ELECTRON_CHARGE;

        // Charge drawn onto Cout raises Min's drain, which acts on its current as a gate
        // step of drain_feedback times the rise, so the age grows faster while vout is free.
        feedback_rate = 1.0 + drain_feedback * sampling_capacitance / output_capacitance;

        for (int half = 0; half < 2; half++) begin
            age[half] = 0.0;
            charge[half] = 0.0;
            vout[half] = 0.0;
            cs_voltage[half] = reset_level;
            subthreshold[half] = 1'b0;
        end
        gate[P] = own_gate(P);
        gate[N] = own_gate(N);
        last_time = 0.0;
    end

    // gate of each half
    // An input offset and the noise of the decision are added to inp, which is the own
    // input of the p half and the other input of the n half.
    function automatic real effective_inp();
        return inp - vss + input_offset + noise_sample;
    endfunction

    function automatic real own_gate(input int half);
        if (half == P)
            return sel_own ? effective_inp() : inn - vss;
        return sel_own ? inn - vss : effective_inp();
    endfunction

    // check the supply against the fit
    // The parameters hold at the supply they were fitted at, so a run at another vdd is
    // flagged once and then continues.
    bit supply_flagged = 1'b0;

    always @(posedge cs_reset)
        if (!supply_flagged && (vdd - vss > 1.01 * supply || vdd - vss < 0.99 * supply)) begin
            $warning("rodqcc_model: vdd %.3f V differs from the %.3f V of the parameters", vdd - vss, supply);
            supply_flagged = 1'b1;
        end

    // advance both halves to now with the phases unchanged
    // In weak inversion Min's current is Cs*n*UT/age. The age grows by one second a second
    // while vout is held, and by feedback_rate while vout is free.
    task automatic advance();
        real now;
        real step;
        real start_age;
        real rate;

        now = $realtime / SECOND;
        step = now - last_time;
        last_time = now;
        if (step <= 0.0)
            return;

        for (int half = 0; half < 2; half++) begin
            if (!cs_reset_d && conducting) begin
                start_age = age[half];
                rate = released ? feedback_rate : 1.0;
                age[half] = start_age + rate * step;
                if (!subthreshold[half] && age[half] > 0.0)
                    subthreshold[half] = 1'b1;
                if (released && start_age > 0.0) begin
                    charge[half] += sampling_capacitance * slope_factor * thermal_voltage / feedback_rate
                                    * $ln(age[half] / start_age);
                    vout[half] = charge[half] / output_capacitance;
                end
            end
        end
        update_cs_voltage();
    endtask

    // voltage on Cs, from the soft-reset bias and the current
    task automatic update_cs_voltage();
        real current;
        for (int half = 0; half < 2; half++) begin
            if (cs_reset_d || !subthreshold[half]) begin
                cs_voltage[half] = reset_level;
            end else begin
                current = sampling_capacitance * slope_factor * thermal_voltage / age[half];
                cs_voltage[half] = gate[half] + soft_reset_vsg + drain_feedback * vout[half]
                                   + slope_factor * thermal_voltage * $ln(current / soft_reset_current);
            end
        end
    endtask

    // step the gates
    // A gate step dV on a device in weak inversion scales its current by exp(-dV/(n*UT)),
    // which is a jump of the age by exp(dV/(n*UT)).
    task automatic step_gates();
        real next_gate;
        for (int half = 0; half < 2; half++) begin
            next_gate = own_gate(half);
            if (subthreshold[half] && !cs_reset_d)
                age[half] *= $exp((next_gate - gate[half]) / (slope_factor * thermal_voltage));
            gate[half] = next_gate;
        end
    endtask

    // delay the phase inputs by the drivers
    // Each delayed edge first lands on a request, and its handler advances the halves under
    // the old phases before it takes the new one.
    logic cs_reset_request = 1'b0;
    logic sel_own_request = 1'b0;
    logic released_request = 1'b0;
    logic conducting_request = 1'b0;

    always @(cs_reset)
        cs_reset_request <= #(cs_reset_delay * SECOND) cs_reset;

    always @(own_input)
        if (own_input)
            sel_own_request <= #(own_input_delay * SECOND) 1'b1;
        else
            sel_own_request <= #(other_input_delay * SECOND) 1'b0;

    always @(out_reset)
        released_request <= #(out_reset_delay * SECOND) !out_reset;

    always @(transfer)
        if (transfer)
            conducting_request <= #(transfer_on_delay * SECOND) 1'b1;
        else
            conducting_request <= #(transfer_off_delay * SECOND) 1'b0;

    // reset Cs and start the soft reset
    // The age at the fall of cs_reset is minus soft_reset_origin, so the decay starts from
    // the fitted origin rather than from the edge.
    always @(cs_reset_request) begin
        advance();
        cs_reset_d = cs_reset_request;
        if (cs_reset_d) begin
            noise_sample = (input_noise > 0.0) ? 1.0e-9 * $dist_normal(seed, 0, $rtoi(input_noise * 1.0e9)) : 0.0;
            gate[P] = own_gate(P);
            gate[N] = own_gate(N);
        end else begin
            for (int half = 0; half < 2; half++) begin
                age[half] = cs_reset_delay - soft_reset_origin;
                subthreshold[half] = age[half] > 0.0;
            end
        end
        update_cs_voltage();
    end

    // follow the gates and the inputs
    always @(sel_own_request) begin
        advance();
        sel_own = sel_own_request;
        step_gates();
        update_cs_voltage();
    end

    always @(inp or inn) begin
        advance();
        step_gates();
        update_cs_voltage();
    end

    // release or hold Cout
    always @(released_request) begin
        advance();
        released = released_request;
        if (!released) begin
            for (int half = 0; half < 2; half++) begin
                if (subthreshold[half])
                    age[half] *= $exp(-drain_feedback * vout[half] / (slope_factor * thermal_voltage));
                charge[half] = 0.0;
                vout[half] = 0.0;
            end
        end
        update_cs_voltage();
    end

    always @(conducting_request) begin
        advance();
        conducting = conducting_request;
    end

    // sample the preamp outputs as latch rises
    always @(posedge latch) begin
        advance();
        sample_p = vout[P];
        sample_n = vout[N];
        decide();
    end

    // StrongARM latch and SR latch
    // The latch fires latch_aperture after latch rises. Its delay grows by the regeneration
    // time constant for each factor e that its input falls below latch_reference.
    task automatic decide();
        real difference;
        real delay;
        logic decision;

        #(latch_aperture * SECOND);
        advance();
        latch_input = vout[N] - vout[P] + latch_offset;
        difference = (latch_input < 0.0) ? -latch_input : latch_input;
        decision = latch_input > 0.0;
        delay = latch_delay - latch_aperture;
        if (difference > 0.0 && difference < latch_reference)
            delay += latch_regeneration * $ln(latch_reference / difference);
        else if (difference == 0.0)
            delay += latch_regeneration * 20.0;
        decisions++;
        #(delay * SECOND);
        out = decision;
        out_b = !decision;
    endtask

    initial begin
        out = 1'bx;
        out_b = 1'bx;
    end

endmodule
