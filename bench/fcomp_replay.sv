`timescale 1ns / 1ps

module fcomp_replay;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [7:0]        s = '0;
    logic [5:0]        k = '0;
    logic [5:0]        j = '0;
    logic [3:0]        ndiv;
    logic [2:0]        p;
    logic signed [8:0] q;
    logic              valid;
    logic [19:0]       words [0:1023];
    int                count;

    fcomp dut (.clk, .rst_n, .s, .k, .j, .ndiv, .p, .q, .valid);

    // one sampled word a reference cycle, q read after the edge that takes it
    initial begin
        if (!$value$plusargs("ndiv=%d", ndiv))
            $fatal(1, "no +ndiv given");
        if (!$value$plusargs("count=%d", count) || count < 2 || count > 1024)
            $fatal(1, "+count must give 2 to 1024 words");
        $readmemh("words.hex", words, 0, count - 1);
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (int index = 0; index < count; index++) begin
            if ($isunknown(words[index]))
                $fatal(1, "word %0d is unknown", index);
            {s, k, j} = words[index];
            #5 clk = 1'b1;
            #1 if (valid)
                $display("q %0d %0d", index, q);
            #4 clk = 1'b0;
        end
        $finish;
    end

endmodule
