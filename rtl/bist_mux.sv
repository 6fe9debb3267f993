// Port multiplexer in front of the macro. The self-test claims the macro at reset and on each
// request and gives it back when its run is finished. The sequencer's grant falls at the claim,
// but its inputs are passed for one more cycle, because an access launched at that edge was
// decided while the grant was still high. SLEEP is not among them: it is cut at the claim, so the
// self-test never starts on a macro that is going to sleep. Every macro input is registered on
// the falling edge of clk, so it holds still from well before to well after the rising edge that
// samples it.
module bist_mux (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        request,
    input  logic        finish,
    output logic        claim,
    output logic        accept,
    output logic        start,

    input  logic        bist_ce,
    input  logic        bist_we,
    input  logic [3:0]  bist_addr,
    input  logic [15:0] bist_data,

    input  logic        seq_ce,
    input  logic        seq_we,
    input  logic [3:0]  seq_a,
    input  logic [15:0] seq_d,
    input  logic        seq_sleep,
    output logic        seq_grant,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_sleep
);

    logic seq_select;

    assign accept = request && !claim;

    // ownership
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            claim <= 1'b1;
            seq_select <= 1'b0;
        end else begin
            if (finish) claim <= 1'b0;
            else if (accept) claim <= 1'b1;
            seq_select <= !claim;
        end
    end

    assign seq_grant = !claim;
    assign start = claim && !seq_select;

    // SLEEP from the sequencer is held low while the self-test owns the macro
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_ce <= 1'b0;
            mem_we <= 1'b0;
            mem_a <= '0;
            mem_d <= '0;
            mem_sleep <= 1'b0;
        end else if (seq_select) begin
            mem_ce <= seq_ce;
            mem_we <= seq_we;
            mem_a <= seq_a;
            mem_d <= seq_d;
            mem_sleep <= seq_sleep && !claim;
        end else begin
            mem_ce <= bist_ce;
            mem_we <= bist_we;
            mem_a <= bist_addr;
            mem_d <= bist_data;
            mem_sleep <= 1'b0;
        end
    end

endmodule
