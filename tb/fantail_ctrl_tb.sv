`timescale 1ns / 1ps

module fantail_ctrl_tb;

  localparam time SETTLE = 10ns;
  localparam int CHANGES = 400;
  localparam logic [2:0] LEVELS = 3'bz10;

  // host drivers
  // A released driver (z) stands for an open pin. The nets are tri0 because the analog
  // keepers hold an open EN or RANGE low.
  logic en_drive;
  logic range_drive;
  tri0 en_pin;
  tri0 range_pin;
  assign en_pin = en_drive;
  assign range_pin = range_drive;

  wire enb;
  wire eno;
  wire bank_on;
  wire bank_off;

  fantail_ctrl dut (
      .EN(en_pin),
      .RANGE(range_pin),
      .ENB(enb),
      .ENO(eno),
      .BANK_ON(bank_on),
      .BANK_OFF(bank_off)
  );

  int failures = 0;
  int checks = 0;
  integer seed = 7;

  // reference model
  // columns: ENB ENO BANK_ON BANK_OFF
  function automatic logic [3:0] model(input logic enable, input logic range_high);
    case ({enable, range_high})
      2'b00: return 4'b1010;
      2'b01: return 4'b1011;
      2'b10: return 4'b0110;
      2'b11: return 4'b0101;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic logic level(input logic drive);
    return drive === 1'b1;
  endfunction

  function automatic logic pick(input int draw);
    case (draw % 5)
      0, 1: return 1'b0;
      2, 3: return 1'b1;
      default: return 1'bz;
    endcase
  endfunction

  task automatic check(input string step);
    string names[4] = '{"ENB", "ENO", "BANK_ON", "BANK_OFF"};
    logic [3:0] expected;
    logic [3:0] actual;
    #SETTLE;
    expected = model(level(en_drive), level(range_drive));
    actual = {enb, eno, bank_on, bank_off};
    checks++;
    for (int index = 0; index < 4; index++) begin
      if (actual[3-index] !== expected[3-index]) begin
        failures++;
        $display("%s at %0t: %s is %b, model %b (EN %b, RANGE %b)", step, $time, names[index],
                 actual[3-index], expected[3-index], en_drive, range_drive);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up
    en_drive = 1'bx;
    range_drive = 1'bx;
    #SETTLE;
    en_drive = 1'bz;
    range_drive = 1'bz;
    check("power-up");

    // every combination, open pins included
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) begin
        en_drive = LEVELS[i];
        range_drive = LEVELS[j];
        check("combination");
      end
    end

    // fixed-seed changes
    for (int step = 0; step < CHANGES; step++) begin
      case ($unsigned($random(seed)) % 3)
        0: en_drive = pick($unsigned($random(seed)));
        1: range_drive = pick($unsigned($random(seed)));
        default: begin
          en_drive = pick($unsigned($random(seed)));
          range_drive = pick($unsigned($random(seed)));
        end
      endcase
      check("sequence");
    end

    $display("%0d checks of 4 outputs", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
