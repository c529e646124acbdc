// bit_in carries the modulator's bit; a port cannot be called bit, which is a
// SystemVerilog keyword
module ovedsm_sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [24:0] data,
    output logic        valid
);

    localparam int WIDTH = 25;

    // integrators at the modulator rate, wrapping in two's complement
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(bit_in);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // decimation by 256
    logic [7:0] phase;
    logic       strobe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= '0;
        else        phase <= phase + 8'd1;
    end

    assign strobe = phase == 8'd255;

    // combs at the word rate; the wrap of the integrators cancels here
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // the first two words after reset see the cleared history
    logic [1:0] words;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
            words  <= '0;
        end else begin
            valid <= 1'b0;
            if (strobe) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
                if (words == 2'd2) valid <= 1'b1;
                else               words <= words + 2'd1;
            end
        end
    end

endmodule
