`timescale 1ns / 1ps

// Icarus binds a string parameter only to a literal, so the settings come in
// as macros (iverilog -D) rather than as parameters of this module
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
`ifndef MODEL_BITS
`define MODEL_BITS "bits.txt"
`endif
`ifndef MODEL_CLOCKS
`define MODEL_CLOCKS 262144
`endif
`ifndef MODEL_VIN_DC
`define MODEL_VIN_DC 0.0
`endif
`ifndef MODEL_VIN_AMP
`define MODEL_VIN_AMP 0.0
`endif
`ifndef MODEL_VIN_FREQ
`define MODEL_VIN_FREQ 50.0
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

// runs the model for a number of clocks after reset and writes one bit a line
module papsd2_model_tb;

    localparam real HALF_PERIOD = 953.67431640625;
    localparam integer CLOCKS = `MODEL_CLOCKS;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic dout;
    integer fd;

    papsd2_model #(
        .PARAMS(`MODEL_PARAMS),
        .VIN_DC(`MODEL_VIN_DC),
        .VIN_AMP(`MODEL_VIN_AMP),
        .VIN_FREQ(`MODEL_VIN_FREQ),
        .SEED(`MODEL_SEED)
    ) u_model (
        .clk(clk),
        .rst(rst),
        .dout(dout)
    );

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        fd = $fopen(`MODEL_BITS, "w");
        if (fd == 0)
            $fatal(1, "papsd2_model_tb: can't write %s", `MODEL_BITS);
        repeat (4) @(posedge clk);
        rst <= 1'b0;
        repeat (CLOCKS) begin
            @(posedge clk);
            #1;
            $fwrite(fd, "%b\n", dout);
        end
        $fclose(fd);
        $display("full_scale = %.17g", u_model.full_scale);
        $display("clocks = %0d", CLOCKS);
        $finish;
    end

endmodule
