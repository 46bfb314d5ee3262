// Evaluates the model once with the first N slices enabled and prints its outputs.
module model_harness;
    logic [30:0] en;
    real         vdd, vbb;
    real         rf_amp, rf_phase, load_amp, load_phase, pout_dbm, supply_mw;
    int          count;

    scpa_model model (.*);

    initial begin
        if (!$value$plusargs("enabled=%d", count) || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vbb=%f", vbb))
            $fatal(1, "model_harness: give +enabled, +vdd and +vbb");
        en = (count < 0) ? 'x : (31'(1) << count) - 1;
        #1;
        $display("pout_dbm = %.9e", pout_dbm);
        $display("supply_mw = %.9e", supply_mw);
        $display("load_phase = %.9e", load_phase);
        $display("rf_amp = %.9e", rf_amp);
    end
endmodule
