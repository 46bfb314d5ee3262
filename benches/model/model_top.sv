// Steps the decoder through every amplitude code and prints the model's output at each.
`timescale 1ns/1ps
module model_top;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  code = '0;
    logic [30:0] en;
    real         vdd, vbb;
    real         rf_amp, rf_phase, load_amp, load_phase, pout_dbm, supply_mw;

    scpa_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .en(en));
    scpa_model model (.en(en), .vdd(vdd), .vbb(vbb), .rf_amp(rf_amp), .rf_phase(rf_phase),
                      .load_amp(load_amp), .load_phase(load_phase), .pout_dbm(pout_dbm),
                      .supply_mw(supply_mw));

    always #25 clk = ~clk;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vbb=%f", vbb))
            $fatal(1, "model_top: give +vdd=VOLTS and +vbb=VOLTS");
        #10 rst_n = 1'b1;

        // EVERY CODE, ONE CLOCK EACH
        for (int value = 0; value < 32; value++) begin
            @(negedge clk) code = value[4:0];
            @(negedge clk);
            $display("row %0d %0d %.6e %.6e %.6e %.6e %.6e %.6e", value, $countones(en), pout_dbm, supply_mw,
                     load_phase, rf_amp, model.switch_current, model.p_diss);
        end
        $finish;
    end
endmodule
