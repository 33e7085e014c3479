// Successive-approximation search for the bias DAC code.

module sar_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       cal_en
);

    logic [1:0] sync;
    logic       run;
    logic [5:0] trial;  // one-hot, bit under trial

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // SEARCH
    // A decision keeps the trial bit when cmp is high (current still below
    // target) and sets the next bit for trial. The last decision raises done
    // and freezes the code.
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            done  <= 1'b0;
        end else if (!done) begin
            code  <= (cmp ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end

    assign cal_en = ~done;

endmodule
