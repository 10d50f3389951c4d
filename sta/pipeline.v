module pipeline (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    input  wire       en_one,
    input  wire       en_bank,
    input  wire       gate,
    input  wire       scan_in,
    input  wire       scan_enable,
    output reg  [3:0] bank,
    output wire       dout
);
    reg       first;
    reg       held;
    reg       latched;
    reg       last;

    // input register with asynchronous reset
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            first <= 1'b0;
        else
            first <= din;

    // one-bit enable register
    always @(posedge clk)
        if (en_one)
            held <= first;

    // wide register bank with a shared enable
    always @(posedge clk)
        if (en_bank)
            bank <= {bank[2:0], held};

    // transparent latch
    always @*
        if (gate)
            latched = bank[3];

    // plain register
    always @(posedge clk)
        last <= latched;

    // scan register, instantiated by name since synthesis inserts no scan
    sky130_fd_sc_hd__sdfxtp_1 scan (.CLK(clk), .D(last), .SCD(scan_in), .SCE(scan_enable), .Q(dout));
endmodule
