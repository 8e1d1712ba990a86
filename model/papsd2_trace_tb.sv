`timescale 1ns / 1ps

// settings come in as macros, as in papsd2_model_tb
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
`ifndef MODEL_TRACE
`define MODEL_TRACE "trace.txt"
`endif
`ifndef MODEL_CLOCKS
`define MODEL_CLOCKS 256
`endif
`ifndef MODEL_VIN_DC
`define MODEL_VIN_DC 0.0
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

// four clocks of reset, then one line a clock: the decision, w2 after int2's
// transfer in P1 and w1 after int1's in P2
module papsd2_trace_tb;

    localparam real HALF_PERIOD = 953.67431640625;
    localparam integer CLOCKS = `MODEL_CLOCKS;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic dout;
    integer fd;

    papsd2_model #(
        .PARAMS(`MODEL_PARAMS),
        .VIN_DC(`MODEL_VIN_DC),
        .VIN_AMP(0.0),
        .SEED(`MODEL_SEED)
    ) u_model (
        .clk(clk),
        .rst(rst),
        .dout(dout)
    );

    always #(HALF_PERIOD) clk = ~clk;

    initial begin
        fd = $fopen(`MODEL_TRACE, "w");
        if (fd == 0)
            $fatal(1, "papsd2_trace_tb: can't write %s", `MODEL_TRACE);
        repeat (4) @(posedge clk);
        rst <= 1'b0;
        repeat (CLOCKS) begin
            @(posedge clk);
            #1;
            $fwrite(fd, "%b %.9e %.9e\n", dout, u_model.w2, u_model.w1);
        end
        $fclose(fd);
        $display("clocks = %0d", CLOCKS);
        $finish;
    end

endmodule
