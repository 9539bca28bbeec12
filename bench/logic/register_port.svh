// register writes and reads on falling reference edges, sampled on the next rising edge

task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    value = reg_rdata;
endtask
