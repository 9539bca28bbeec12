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

    logic [3:0] count;
    logic [3:0] gray;
    logic [3:0] first;
    logic [3:0] second;
    logic [3:0] last;
    logic [1:0] acknowledged;
    logic [4:0] quiet;
    logic [1:0] ref_sync;

    // Reference edges counted in Gray code, modulo 16. A toggle sampled by fb aliases: with fb within
    // 3 % of half the reference it reads steady for 16 fb cycles, and a ring parked there in hold was
    // flagged as a lost reference for ever. Modulo 16 aliases only with fb near a sixteenth of the
    // reference, below the slowest ring's fb for any reference up to 100 MHz.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count + 4'd1;
            gray <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end
    end

    // The count passes two flops for metastability and a third to see it change. missing stays
    // set until the reference domain has answered with hold, so no output moves before the
    // sequencer has taken over. The reset needs no synchroniser here, because div_rst holds fb
    // still until the ring wait is over.
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            second <= '0;
            last <= '0;
            acknowledged <= '0;
            quiet <= '0;
            missing <= 1'b0;
        end else begin
            first <= gray;
            second <= first;
            last <= second;
            acknowledged <= {acknowledged[0], acknowledge};
            if (last != second) begin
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
