`timescale 1ns / 1ps

module nosval_trim_reg_reset_tb;

  localparam int UNITS = 4;

  // every register powers up with unknown inputs and state
  logic       rst_n = 1'bx;
  logic       short_rst_n = 1'bx;
  logic [3:0] trim_d = 4'bxxxx;
  logic [UNITS-1:0] trim_ld = {UNITS{1'bx}};
  wire [4*UNITS-1:0] trim;

  int checks = 0;
  int unknown = 0;

  string names[UNITS] = '{"strobe low", "strobe high", "strobe pulsing", "short reset"};

  nosval_trim_reg strobe_low (
      .trim_ld(trim_ld[0]), .rst_n(rst_n), .trim_d(trim_d), .trim(trim[3:0])
  );
  nosval_trim_reg strobe_high (
      .trim_ld(trim_ld[1]), .rst_n(rst_n), .trim_d(trim_d), .trim(trim[7:4])
  );
  nosval_trim_reg strobe_pulsing (
      .trim_ld(trim_ld[2]), .rst_n(rst_n), .trim_d(trim_d), .trim(trim[11:8])
  );
  nosval_trim_reg short_reset (
      .trim_ld(trim_ld[3]), .rst_n(short_rst_n), .trim_d(trim_d), .trim(trim[15:12])
  );

  task automatic check_all(input string phase);
    for (int unit = 0; unit < UNITS; unit++)
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        checks++;
        if (trim[4*unit+bit_index] !== 1'b0 && trim[4*unit+bit_index] !== 1'b1) begin
          unknown++;
          $display("unknown: %s, %s, trim[%0d] is %b at %0.3f ns", names[unit], phase, bit_index,
                   trim[4*unit+bit_index], $realtime);
        end
      end
  endtask

  // the pulsing strobe keeps loading the unknown trim_d while reset is held
  initial begin
    #5.0;
    trim_ld[0] = 1'b0;
    trim_ld[1] = 1'b1;
    trim_ld[3] = 1'b0;
    repeat (8) begin
      trim_ld[2] = 1'b1;
      #2.5;
      trim_ld[2] = 1'b0;
      #2.5;
    end
  end

  initial begin
    #10.0;
    rst_n = 1'b0;
    short_rst_n = 1'b0;
    #0.1;
    short_rst_n = 1'b1;
    #10.0;
    check_all("reset held");
    #30.0;
    rst_n = 1'b1;
    #1.0;
    check_all("just after release");
    #20.0;
    check_all("20 ns after release");

    $display("checks = %0d", checks);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
