// Vector wrapper of clkgen for ngspice d_cosim, whose Verilator shim reorders scalar ports.

module clkgen_cosim (
    input  logic [1:0] pins,     // {clk8, pd}
    output logic [9:0] phases    // {car, rst, pre, w1, w2, s1, s2, s3, xf, ch}
);

    clkgen core (
        .clk8 (pins[1]),
        .pd   (pins[0]),
        .car  (phases[9]),
        .rst  (phases[8]),
        .pre  (phases[7]),
        .w1   (phases[6]),
        .w2   (phases[5]),
        .s1   (phases[4]),
        .s2   (phases[3]),
        .s3   (phases[2]),
        .xf   (phases[1]),
        .ch   (phases[0])
    );

endmodule
