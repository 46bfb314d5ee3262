`timescale 1ns/1ps

module scpa_reset_tb;

    localparam realtime PERIOD = 50ns;      // 20 MHz
    localparam realtime GUARD = 0.1ns;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [4:0]  code = 'x;
    logic [30:0] en;
    real         vdd = 0.0 / 0.0;           // NaN until the supply is up
    real         vbb = 0.0 / 0.0;

    real rf_amp, rf_phase, load_amp, load_phase, pout_dbm, supply_mw;

    int unknowns = 0;
    bit clock_running = 1'b0;

    scpa_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .en(en));

    scpa_model model (
        .en(en), .vdd(vdd), .vbb(vbb),
        .rf_amp(rf_amp), .rf_phase(rf_phase), .load_amp(load_amp), .load_phase(load_phase),
        .pout_dbm(pout_dbm), .supply_mw(supply_mw)
    );

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    // UNKNOWN OUTPUTS
    // Icarus turns x into 0.0 on the way into a real, so the model gives NaN for an unknown result.
    // An infinity counts as known, because pout_dbm may be minus infinity at code 0.
    function automatic bit unknown_real(input real value);
        return value != value || $isunknown($realtobits(value));
    endfunction

    task automatic count_unknowns(input string when);
        int found = 0;
        for (int s = 0; s < 31; s++)
            if ($isunknown(en[s]))
                found++;
        found += unknown_real(rf_amp) + unknown_real(rf_phase) + unknown_real(load_amp)
               + unknown_real(load_phase) + unknown_real(pout_dbm) + unknown_real(supply_mw);
        $display("%s: %0d unknown of 37 outputs, en %b, load_amp %.4f V, supply_mw %.3f",
                 when, found, en, load_amp, supply_mw);
        unknowns += found;
    endtask

    initial begin
        // SUPPLY UP, EVERYTHING ELSE UNKNOWN
        #(5ns);
        vdd = 1.8;
        vbb = 0.4;

        // RESET WITH THE CLOCK RUNNING AND THE CODE UNKNOWN
        #(5ns) rst_n = 1'b0;
        #(10ns) clk = 1'b0;
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        #(GUARD) count_unknowns("reset held over four edges, code unknown");

        // RELEASE WITH A KNOWN CODE, THEN ONE EDGE
        @(negedge clk) code = 5'd21;
        #(PERIOD / 4) rst_n = 1'b1;
        @(posedge clk);
        #(GUARD) count_unknowns("one edge after release with code 21");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(10us);
        $fatal(1, "reset test still running at 10 us");
    end

endmodule
