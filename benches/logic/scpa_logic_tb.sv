`timescale 1ns/1ps

module scpa_logic_tb;

    localparam int      SLICES = 31;
    localparam realtime PERIOD = 50ns;      // 20 MHz
    localparam realtime GUARD = 0.1ns;      // checks sit this close to a rising edge
    localparam int      SHOWN = 20;         // failures printed in full

    // Half a slice of full scale. The model's AM-AM bow is under a tenth of a slice with its default
    // parameters, and a slice too many or too few moves the amplitude by a whole slice.
    localparam real TOLERANCE = 0.5 / SLICES;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  code = 5'd31;
    logic [30:0] en;
    real         vdd = 1.8;
    real         vbb = 0.4;

    real rf_amp, rf_phase, load_amp, load_phase, pout_dbm, supply_mw;
    real full_amp;                          // every slice on, decoder bypassed

    int checks = 0;
    int failures = 0;
    int pairs = 0;
    int loaded = 0;                         // code that the register should hold

    // DESIGN AND MODEL
    scpa_decoder decoder (.clk(clk), .rst_n(rst_n), .code(code), .en(en));

    scpa_model model (
        .en(en), .vdd(vdd), .vbb(vbb),
        .rf_amp(rf_amp), .rf_phase(rf_phase), .load_amp(load_amp), .load_phase(load_phase),
        .pout_dbm(pout_dbm), .supply_mw(supply_mw)
    );

    scpa_model full_scale (
        .en({SLICES{1'b1}}), .vdd(vdd), .vbb(vbb),
        .rf_amp(), .rf_phase(), .load_amp(full_amp), .load_phase(), .pout_dbm(), .supply_mw()
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE ORDER
    // Slices in the order in which they turn on: the centre, then one step right and one step left.
    int turn_on_order [SLICES];

    task automatic build_order();
        int left = 15;
        int right = 15;
        turn_on_order[0] = 15;
        for (int rank = 1; rank < SLICES; rank += 2) begin
            right++;
            left--;
            turn_on_order[rank] = right;
            turn_on_order[rank + 1] = left;
        end
    endtask

    function automatic logic [30:0] expected_en(input int value);
        expected_en = '0;
        for (int rank = 0; rank < value; rank++)
            expected_en[turn_on_order[rank]] = 1'b1;
    endfunction

    // CHECKS
    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %0t ps: %s", $realtime, message);
    endtask

    task automatic check_outputs(input int value, input string when);
        logic [30:0] want;
        real expected_amp, error;
        want = expected_en(value);

        checks++;
        if (en !== want)
            fail($sformatf("%s, en %b against %b for code %0d", when, en, want, value));

        // A NaN fails both compares.
        checks++;
        expected_amp = full_amp * value / SLICES;
        error = load_amp - expected_amp;
        if (!(error <= TOLERANCE * full_amp && -error <= TOLERANCE * full_amp))
            fail($sformatf("%s, load_amp %.4f V against %.4f V for code %0d at vdd %.2f V, vbb %.2f V",
                           when, load_amp, expected_amp, value, vdd, vbb));
    endtask

    // Called just after a rising edge. The next code arrives between edges and must not reach en
    // or the model before the following rising edge.
    task automatic clock_in(input int next, input realtime arrival);
        #(arrival - GUARD) code = next[4:0];
        #(PERIOD - arrival - GUARD) check_outputs(loaded, $sformatf("code %0d waiting", next));
        @(posedge clk);
        #(GUARD) check_outputs(next, $sformatf("edge from %0d to %0d", loaded, next));
        loaded = next;
    endtask

    // EDGES ONLY
    // Outside reset, en may change only in the time step of a rising clk edge.
    realtime last_rise = -1.0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(en)
        if (rst_n === 1'b1) begin
            checks++;
            if ($realtime != last_rise)
                fail($sformatf("en changed to %b away from a rising edge", en));
        end

    // STIMULUS
    real supplies [2] = '{1.4, 1.8};
    real biases [2] = '{0.0, 0.4};

    initial begin
        realtime arrival;
        build_order();

        // RESET WITH FULL CODE WAITING
        repeat (2) @(posedge clk);
        checks++;
        if (!(full_amp > 0.0))
            fail($sformatf("full-scale load_amp %.4f V", full_amp));
        #(GUARD) check_outputs(0, "reset held over two edges");

        @(negedge clk) rst_n = 1'b1;
        #(PERIOD / 2 - GUARD) check_outputs(0, "reset released, before the edge");
        @(posedge clk);
        #(GUARD) check_outputs(31, "first edge after reset");
        loaded = 31;

        // EVERY CODE, SUPPLY AND BODY BIAS
        for (int value = 0; value < 32; value++) begin
            clock_in(value, PERIOD / 2);
            foreach (supplies[i])
                foreach (biases[j]) begin
                    vdd = supplies[i];
                    vbb = biases[j];
                    #(GUARD) check_outputs(value, "supply and bias step");
                end
            vdd = 1.8;
            vbb = 0.4;
            #(GUARD);
            @(posedge clk);
            #(GUARD);
        end

        // EVERY ORDERED PAIR
        // The code arrives at a different point of the period for each step, on both sides of the
        // falling edge.
        for (int from = 0; from < 32; from++)
            for (int to = 0; to < 32; to++) begin
                arrival = (1 + (7 * pairs) % 48) * 1ns;
                clock_in(from, arrival);
                clock_in(to, PERIOD - arrival);
                pairs++;
            end

        // ASYNCHRONOUS CLEAR
        clock_in(31, PERIOD / 2);
        #(10ns) rst_n = 1'b0;
        #(GUARD) check_outputs(0, "reset asserted between edges");
        @(posedge clk);
        #(GUARD) check_outputs(0, "reset held over an edge with code 31");
        #(10ns) rst_n = 1'b1;
        #(PERIOD - 10ns - 2 * GUARD) check_outputs(0, "reset released, before the edge");
        @(posedge clk);
        #(GUARD) check_outputs(31, "first edge after the second reset");
        loaded = 31;

        checks++;
        if (pairs != 32 * 32)
            fail($sformatf("%0d ordered pairs run", pairs));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(1ms);
        $fatal(1, "stimulus still running at 1 ms");
    end

endmodule
