// Sixteen half-slot phase generator for the Sanquil channel, clocked on both edges of CLK8.

module clkgen (
    input  logic clk8,
    input  logic pd,       // power-down, active high, asynchronous
    output logic car,
    output logic rst,
    output logic pre,
    output logic w1,
    output logic w2,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic xf,
    output logic ch
);

    logic       run;
    logic [2:0] cycle;     // CLK8 period, half-slots h(2*cycle) and h(2*cycle+1)
    logic [2:0] next_cycle;
    logic       rst_rise;
    logic       rst_fall;
    logic       pre_rise;
    logic       pre_fall;
    logic       w1_rise;
    logic       w1_fall;
    logic       w2_rise;
    logic       w2_fall;
    logic       s2_rise;
    logic       s2_fall;

    // RISING-EDGE BANK
    // The first rising edge after PD only sets run, so a full reset slot h15 comes before h0.
    assign next_cycle = run ? cycle + 3'd1 : 3'd7;

    always_ff @(posedge clk8 or posedge pd) begin
        if (pd) begin
            run      <= 1'b0;
            cycle    <= 3'd7;
            car      <= 1'b0;
            rst_rise <= 1'b1;
            pre_rise <= 1'b0;
            w1_rise  <= 1'b0;
            w2_rise  <= 1'b0;
            s2_rise  <= 1'b0;
        end else begin
            run      <= 1'b1;
            cycle    <= next_cycle;
            car      <= ~next_cycle[2];
            rst_rise <= next_cycle == 3'd7;
            pre_rise <= next_cycle[1:0] == 2'd0;
            w1_rise  <= next_cycle >= 3'd1 && next_cycle <= 3'd3;
            w2_rise  <= next_cycle >= 3'd5;
            s2_rise  <= next_cycle[1:0] != 2'd3;
        end
    end

    // FALLING-EDGE BANK
    always_ff @(negedge clk8 or posedge pd) begin
        if (pd) begin
            rst_fall <= 1'b1;
            pre_fall <= 1'b0;
            w1_fall  <= 1'b0;
            w2_fall  <= 1'b0;
            s1       <= 1'b0;
            s2_fall  <= 1'b0;
            s3       <= 1'b0;
            xf       <= 1'b0;
            ch       <= 1'b0;
        end else if (run) begin
            rst_fall <= cycle == 3'd7;
            pre_fall <= cycle[1:0] == 2'd0;
            w1_fall  <= cycle <= 3'd2;
            w2_fall  <= cycle >= 3'd4 && cycle <= 3'd6;
            s1       <= cycle[1:0] <= 2'd1;
            s2_fall  <= cycle[1:0] <= 2'd2;
            s3       <= cycle[1:0] <= 2'd2;
            xf       <= cycle[1:0] == 2'd3;
            ch       <= ~cycle[2];
        end
    end

    // EDGE MERGE
    // Each pair changes at opposite edges and never both at once, so the AND cannot glitch.
    assign rst = rst_rise & rst_fall;
    assign pre = pre_rise & pre_fall;
    assign w1  = w1_rise & w1_fall;
    assign w2  = w2_rise & w2_fall;
    assign s2  = s2_rise & s2_fall;

endmodule
