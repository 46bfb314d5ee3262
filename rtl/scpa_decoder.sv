// Binary to thermometer decoder with a retiming register for the 31 slice enables.
module scpa_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    output logic [30:0] en     // indexed by slice position
);

    // CENTRE-OUT THERMOMETER
    // Bit t goes to slice 15 + (t+1)/2 when t is odd and 15 - t/2 when t is even, so the
    // enabled slices grow from the centre alternately to each side and a linear capacitor
    // gradient cancels to first order.
    logic [30:0] thermometer;

    always_comb begin
        thermometer = '0;
        for (int t = 0; t < 31; t++) begin
            if (t % 2 == 1)
                thermometer[15 + (t + 1) / 2] = (code > t);
            else
                thermometer[15 - t / 2] = (code > t);
        end
    end

    // RETIMING REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            en <= '0;
        else
            en <= thermometer;
    end

endmodule
