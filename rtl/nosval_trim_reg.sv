module nosval_trim_reg (
    input  logic       trim_ld,
    input  logic       rst_n,
    input  logic [3:0] trim_d,
    output logic [3:0] trim
);

  // reset to the untrimmed code
  always_ff @(posedge trim_ld or negedge rst_n) begin
    if (!rst_n) trim <= 4'b1000;
    else        trim <= trim_d;
  end

endmodule
