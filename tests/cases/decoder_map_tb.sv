// Prints the enables that the decoder loads at every code.
module decoder_map_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  code = '0;
    logic [30:0] en;

    scpa_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .en(en));

    initial begin
        #1 rst_n = 1'b1;
        for (int value = 0; value < 32; value++) begin
            code = value[4:0];
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $display("code %0d en %b", value, en);
        end
        $finish;
    end
endmodule
