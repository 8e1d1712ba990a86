// third-order cic decimator by 128 for the modulator's bit stream
module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    output logic [21:0] dout,
    output logic        dout_valid
);

    // 3 * log2(128) + 1 bits: every sum is taken modulo 2^22, and the comb
    // differences come out exact because the true output never exceeds 2^21
    logic [21:0] integ1, integ2, integ3;
    logic [21:0] delay1, delay2, delay3;
    logic [6:0]  phase;

    logic [21:0] comb1, comb2, comb3;
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // integrators at the input rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase  <= '0;
        end else begin
            integ1 <= integ1 + {21'd0, din};
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            phase  <= phase + 7'd1;
        end
    end

    // combs at the output rate, once every 128 clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1     <= '0;
            delay2     <= '0;
            delay3     <= '0;
            dout       <= '0;
            dout_valid <= 1'b0;
        end else begin
            dout_valid <= 1'b0;
            if (phase == 7'd127) begin
                delay1     <= integ3;
                delay2     <= comb1;
                delay3     <= comb2;
                dout       <= comb3;
                dout_valid <= 1'b1;
            end
        end
    end

endmodule
