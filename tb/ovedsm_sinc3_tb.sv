`timescale 1ns / 1ps

module ovedsm_sinc3_tb;

    localparam real CLOCK_HZ = 12.288e6;
    localparam real HALF_PERIOD_NS = 0.5e9 / CLOCK_HZ;
    localparam int RATIO = 256;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam longint FULL_SCALE = 64'd1 << 24;

    // The newest bit in a word is the one taken LATENCY clocks before the edge that loads data.
    // Each integrator adds its input's value from the clock before, so the word loaded at edge e
    // holds bits e - 3 back to e - 768. At 2 or 4 every word off the rails fails.
    parameter int LATENCY = 3;

    // stimulus
    localparam int STARTUP = 300;
    localparam int WORDS = 1100;
    localparam int ONES_START = 300 * RATIO + 77;
    localparam int RAIL_BITS = 1100;
    localparam int ZEROS_START = ONES_START + RAIL_BITS;
    localparam real AMPLITUDE = 0.5;
    localparam real TONE_HZ = 1000.0;

    localparam int HISTORY = (WORDS + 8) * RATIO;
    localparam bit [31:0] STDERR = 32'h8000_0002;

    // clock and reset
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic reset_seen = 1'b0;
    logic released = 1'b0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // modulator
    real u = 0.0;
    real v1, v2;
    logic model_bit;
    logic bit_in = 1'b0;

    ovedsm_model modulator (.clk(clk), .u(u), .y(model_bit), .v1(v1), .v2(v2));

    // decimator
    logic [24:0] data;
    logic valid;

    ovedsm_sinc3 dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .data(data), .valid(valid));

    // sinc3 weights, three 256-bit moving sums in cascade
    longint weight [0:TAPS-1];

    initial begin
        longint triangle [0:2*RATIO-2];
        longint total;

        for (int k = 0; k < 2 * RATIO - 1; k++) begin
            triangle[k] = 0;
            for (int j = 0; j < RATIO; j++)
                if (k - j >= 0 && k - j < RATIO) triangle[k] += 1;
        end
        total = 0;
        for (int k = 0; k < TAPS; k++) begin
            weight[k] = 0;
            for (int j = 0; j < RATIO; j++)
                if (k - j >= 0 && k - j < 2 * RATIO - 1) weight[k] += triangle[k - j];
            total += weight[k];
        end
        if (total != FULL_SCALE || weight[0] != 1 || weight[TAPS-1] != 1) begin
            $fdisplay(STDERR, "ovedsm_sinc3_tb: wrong sinc3 weights, summing to %0d", total);
            $fatal(1);
        end
    end

    // counts
    int failures = 0;
    int checked = 0;
    int unknown = 0;
    int ones_words = 0;
    int zeros_words = 0;
    int early_resolved = 0;
    int late_resolved = 0;
    int last_load = -1;

    // bit history from release
    logic history [0:HISTORY-1];
    int edges = 0;

    always @(posedge clk) begin
        if (released) begin
            if (edges >= HISTORY) begin
                $fdisplay(STDERR, "ovedsm_sinc3_tb: %0d clocks passed with only %0d words checked",
                          edges, checked);
                $fatal(1);
            end
            history[edges] = bit_in;
            edges = edges + 1;
        end
    end

    // Bits before release never reach the cleared integrators, so they count as zero. This
    // matters to the first valid word alone, whose oldest tap (weight 1) is the clock before
    // release.
    function automatic longint reference(int newest);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (newest - j >= 0 && history[newest - j] === 1'b1) sum += weight[j];
        return sum;
    endfunction

    function automatic logic in_run(int oldest, int newest, int start);
        return oldest >= start && newest < start + RAIL_BITS;
    endfunction

    // stimulus
    initial begin
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
    end

    // Everything the bench drives changes on the falling edge, so the model, the decimator and
    // the history all take settled values, whatever assignments the model uses. The bit is
    // held low through reset and forced to the rails by the bench, never through the model.
    int clocks = 0;

    always @(negedge clk) begin
        clocks = clocks + 1;
        u = AMPLITUDE * $sin(2.0 * 3.14159265358979 * TONE_HZ * clocks / CLOCK_HZ);

        if (clocks == STARTUP) begin
            rst_n <= 1'b1;
            released = 1'b1;
        end

        if (!released)
            bit_in <= 1'b0;
        else if (edges >= ONES_START && edges < ZEROS_START)
            bit_in <= 1'b1;
        else if (edges >= ZEROS_START && edges < ZEROS_START + RAIL_BITS)
            bit_in <= 1'b0;
        else
            bit_in <= model_bit;
    end

    // unknown outputs at reset and after
    always @(negedge clk) begin
        logic [25:0] outputs;

        outputs = {data, valid};
        if (reset_seen && $isunknown(outputs))
            for (int i = 0; i < 26; i++)
                if ($isunknown(outputs[i])) unknown = unknown + 1;
    end

    // words
    always @(negedge clk) begin
        int load, newest;
        longint expected;

        if (released && valid === 1'b1) begin
            load = edges - 1;
            newest = load - LATENCY;
            expected = reference(newest);

            if (last_load < 0 ? load != 3 * RATIO - 1 : load - last_load != RATIO) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("valid at clock %0d, after %0d", load, last_load);
            end
            last_load = load;

            if ({39'd0, data} !== expected) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("word at clock %0d: data %0d, reference %0d", load, data, expected);
            end

            if (in_run(newest - TAPS + 1, newest, ONES_START)) begin
                ones_words = ones_words + 1;
                if ({39'd0, data} !== FULL_SCALE) failures = failures + 1;
            end
            if (in_run(newest - TAPS + 1, newest, ZEROS_START)) begin
                zeros_words = zeros_words + 1;
                if (data !== 25'd0) failures = failures + 1;
            end

            if (reference(newest - 1) != expected) early_resolved = early_resolved + 1;
            if (reference(newest + 1) != expected) late_resolved = late_resolved + 1;

            checked = checked + 1;
            if (checked == WORDS) finish();
        end
    end

    task automatic finish();
        if (ones_words == 0 || zeros_words == 0) begin
            $fdisplay(STDERR, "ovedsm_sinc3_tb: no word covered a whole rail run (%0d ones, %0d zeros)",
                      ones_words, zeros_words);
            $fatal(1);
        end
        if (early_resolved == 0 || late_resolved == 0) begin
            $fdisplay(STDERR, "ovedsm_sinc3_tb: the stimulus cannot tell a one-bit misalignment");
            $fatal(1);
        end
        $display("failures = %0d", failures);
        $display("checked = %0d", checked);
        $display("unknown = %0d", unknown);
        $finish;
    endtask

endmodule
