// eight-stage shift registers for the Liberty consumer tests and the timed-path gate

module shift_register (
    input  clk,
    input  d,
    output q
);
    reg [7:0] stage;

    always @(posedge clk)
        stage <= {stage[6:0], d};

    assign q = stage[7];
endmodule

module shift_register_reset (
    input  clk,
    input  rst_n,
    input  d,
    output q
);
    reg [7:0] stage;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stage <= 8'b0;
        else
            stage <= {stage[6:0], d};

    assign q = stage[7];
endmodule
