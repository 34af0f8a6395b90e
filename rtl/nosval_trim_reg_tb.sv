`timescale 1ns / 1ps

module nosval_trim_reg_tb;

  localparam realtime SETTLE = 0.02;
  localparam realtime HIGH = 10.0;
  localparam logic [3:0] RESET_CODE = 4'b1000;

  logic       trim_ld = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] trim_d = 4'b0000;
  logic [3:0] trim;

  // reference model: the code the register must hold after each step
  logic [3:0] expected = 4'bxxxx;
  int checks = 0;
  int failures = 0;

  realtime setups[3] = '{0.1, 1.0, 5.0};
  realtime holds[3] = '{0.1, 1.0, 5.0};

  nosval_trim_reg dut (
      .trim_ld(trim_ld),
      .rst_n(rst_n),
      .trim_d(trim_d),
      .trim(trim)
  );

  // every stimulus step waits SETTLE and then compares against the model
  task automatic check(input string step);
    #(SETTLE);
    checks++;
    if (trim !== expected) begin
      failures++;
      $display("fail: %s at %0.3f ns: trim %b, expected %b", step, $realtime, trim, expected);
    end
  endtask

  task automatic set_data(input logic [3:0] code);
    trim_d = code;
    check($sformatf("trim_d to %b", code));
  endtask

  task automatic rise;
    trim_ld = 1'b1;
    if (rst_n) expected = trim_d;
    check($sformatf("trim_ld rise, trim_d %b, rst_n %b", trim_d, rst_n));
  endtask

  task automatic fall;
    trim_ld = 1'b0;
    check($sformatf("trim_ld fall, trim_d %b", trim_d));
  endtask

  task automatic assert_reset;
    rst_n = 1'b0;
    expected = RESET_CODE;
    check("rst_n low");
  endtask

  task automatic release_reset;
    rst_n = 1'b1;
    check("rst_n high");
  endtask

  // trim_d settles `setup` before the rising edge and takes the inverse code `hold` after it
  task automatic load(input logic [3:0] code, input realtime setup, input realtime hold);
    set_data(code);
    #(setup - SETTLE);
    rise;
    #(hold - SETTLE);
    set_data(~code);
    #(HIGH - hold - SETTLE);
    fall;
    #(HIGH - SETTLE);
  endtask

  // one of the nine setup and hold pairs, picked by index
  task automatic load_timed(input logic [3:0] code, input int index);
    load(code, setups[index % 3], holds[(index / 3) % 3]);
  endtask

  initial begin
    // first reset with the strobe idle
    #1.0;
    assert_reset;
    #(5.0 - SETTLE);
    release_reset;
    #(5.0 - SETTLE);

    // every code upwards, then downwards
    for (int code = 0; code < 16; code++) load_timed(4'(code), code);
    for (int code = 15; code >= 0; code--) load_timed(4'(code), code + 1);

    // every transition between two codes
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        load_timed(4'(from), from + to);
        load_timed(4'(to), from + to + 1);
      end

    // trim_d changes just before the falling edge
    foreach (setups[index]) begin
      load(4'b0101, 1.0, 1.0);
      set_data(4'b1010);
      #(HIGH - SETTLE);
      rise;
      #(HIGH - setups[index] - SETTLE);
      set_data(4'b0101);
      #(setups[index] - SETTLE);
      fall;
      #(HIGH - SETTLE);
    end

    for (int code = 0; code < 16; code++) begin
      // asserted just before an edge, released after it
      load(~4'(code), 1.0, 1.0);
      set_data(4'(code));
      #(HIGH - 1.0 - SETTLE);
      assert_reset;
      #(1.0 - SETTLE);
      rise;
      #(1.0 - SETTLE);
      release_reset;
      #(HIGH - 1.0 - SETTLE);
      fall;
      #(HIGH - SETTLE);
      load_timed(4'(code), code);

      // released just before an edge, which loads
      foreach (setups[index]) begin
        assert_reset;
        #(HIGH - SETTLE);
        set_data(4'(code));
        #(HIGH - setups[index] - SETTLE);
        release_reset;
        #(setups[index] - SETTLE);
        rise;
        #(HIGH - SETTLE);
        fall;
        #(HIGH - SETTLE);
      end

      // released just after an edge, so only the next edge loads
      foreach (holds[index]) begin
        load(~4'(code), 1.0, 1.0);
        assert_reset;
        #(HIGH - SETTLE);
        set_data(4'(code));
        #(HIGH - SETTLE);
        rise;
        #(holds[index] - SETTLE);
        release_reset;
        #(HIGH - holds[index] - SETTLE);
        fall;
        #(HIGH - SETTLE);
        rise;
        #(HIGH - SETTLE);
        fall;
        #(HIGH - SETTLE);
      end

      // asserted just after an edge that loaded
      foreach (holds[index]) begin
        set_data(4'(code));
        #(HIGH - SETTLE);
        rise;
        #(holds[index] - SETTLE);
        assert_reset;
        #(HIGH - holds[index] - SETTLE);
        fall;
        #(HIGH - SETTLE);
        release_reset;
        #(HIGH - SETTLE);
      end

      // a whole reset pulse inside the high phase, no load on release
      load(4'(code), 1.0, 1.0);
      set_data(4'(code));
      #(HIGH - SETTLE);
      rise;
      #(2.0 - SETTLE);
      assert_reset;
      #(2.0 - SETTLE);
      release_reset;
      #(HIGH - 4.0 - SETTLE);
      fall;
      #(HIGH - SETTLE);

      // a short pulse with the strobe low
      load(4'(code), 1.0, 1.0);
      assert_reset;
      #(0.1 - SETTLE);
      release_reset;
      #(HIGH - SETTLE);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
