// Checks the decoder after reset and after one clock edge at every amplitude code.
`timescale 1ns/1ps
module scpa_decoder_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  code = 'x;
    logic [30:0] en;
    logic [30:0] expected;
    int          failures = 0;
    int          checks = 0;

    scpa_decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .en(en));

    always #25 clk = ~clk;

    // Slice s is driven by thermometer bit 2*(s-15)-1 right of centre and 2*(15-s) at and left of it.
    function automatic logic [30:0] slices_on(input int value);
        for (int s = 0; s < 31; s++)
            slices_on[s] = (s > 15) ? (value > 2 * (s - 15) - 1) : (value > 2 * (15 - s));
    endfunction

    task automatic check(input logic [30:0] want, input string what);
        checks++;
        if (en !== want) begin
            failures++;
            $display("FAIL %s: en = %b, expected %b", what, en, want);
        end
    endtask

    initial begin
        // RESET WITH UNKNOWN CODE
        #10 rst_n = 1'b0;
        #100 check('0, "reset with the clock running");

        // EVERY CODE
        @(negedge clk) rst_n = 1'b1;
        for (int value = 0; value < 32; value++) begin
            @(negedge clk) code = value[4:0];
            @(negedge clk) check(slices_on(value), $sformatf("code %0d", value));
        end

        // ASYNCHRONOUS CLEAR
        @(negedge clk) code = 5'd31;
        @(negedge clk) check('1, "code 31 before reset");
        #5 rst_n = 1'b0;
        #5 check('0, "reset between clock edges");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
