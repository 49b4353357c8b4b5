// Eight shodfr_bt slices loaded from an 8-bit counter.
module bank_probe (
    input  wire       clk,
    input  wire       rst_n,
    output wire [7:0] pad
);

    reg [7:0] count;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) count <= 8'd0;
        else count <= count + 8'd1;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : slice
            shodfr_bt output_cell (
                .D(count[i]),
                .CLK(clk),
                .RESET_B(rst_n),
                .PAD(pad[i])
            );
        end
    endgenerate

endmodule
