module watchdog (
    input  logic clk_ref,
    input  logic fb,
    input  logic rst_n,
    input  logic acknowledge,
    output logic missing,
    output logic lost
);

    // fb cycles without a reference edge before the reference counts as missing. In lock there is
    // one fb cycle a reference cycle, and a ring at its fastest over N = 8 gives under five.
    localparam int LIMIT = 16;

    logic       toggle;
    logic [2:0] seen;
    logic [1:0] acknowledged;
    logic [4:0] quiet;
    logic [1:0] ref_sync;

    // reference edges as a toggle
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;
    end

    // The toggle passes two flops for metastability and a third to see it change. missing stays
    // set until the reference domain has answered with hold, so no output moves before the
    // sequencer has taken over. The reset needs no synchroniser here, because div_rst holds fb
    // still until the ring wait is over.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            seen <= '0;
            acknowledged <= '0;
            quiet <= '0;
            missing <= 1'b0;
        end else begin
            seen <= {seen[1:0], toggle};
            acknowledged <= {acknowledged[0], acknowledge};
            if (seen[2] != seen[1]) begin
                quiet <= '0;
                if (acknowledged[1])
                    missing <= 1'b0;
            end else if (quiet != 5'(LIMIT - 1)) begin
                quiet <= quiet + 5'd1;
            end else begin
                missing <= 1'b1;
            end
        end
    end

    // missing is steady when the first reference edge after a loss samples it
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_sync <= '0;
        else
            ref_sync <= {ref_sync[0], missing};
    end

    assign lost = ref_sync[1];

endmodule
