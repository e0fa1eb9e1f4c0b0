`timescale 1ns / 1ps

module fantail_ctrl_tb;

  localparam time SETTLE = 10ns;
  localparam int CHANGES = 400;
  localparam logic [2:0] LEVELS = 3'bz10;

  // host drivers
  // A released driver (z) stands for an open pin. The nets are tri0 because the analog
  // keepers hold an open EN, RANGE or KEY low.
  logic en_drive;
  logic range_drive;
  logic key_drive;
  tri0 en_pin;
  tri0 range_pin;
  tri0 key_pin;
  assign en_pin = en_drive;
  assign range_pin = range_drive;
  assign key_pin = key_drive;

  wire enb;
  wire eno;
  wire bank_on;

  fantail_ctrl dut (
      .EN(en_pin),
      .RANGE(range_pin),
      .KEY(key_pin),
      .ENB(enb),
      .ENO(eno),
      .BANK_ON(bank_on)
  );

  int failures = 0;
  int checks = 0;
  integer seed = 7;

  // reference model
  // columns: ENB ENO BANK_ON
  function automatic logic [2:0] model(input logic enable, input logic range_high,
                                       input logic key_high);
    case ({enable, range_high, key_high})
      3'b000, 3'b001, 3'b010, 3'b011: return 3'b101;
      3'b100: return 3'b011;
      3'b101: return 3'b010;
      3'b110: return 3'b010;
      3'b111: return 3'b011;
      default: return 3'bxxx;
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
    string names[3] = '{"ENB", "ENO", "BANK_ON"};
    logic [2:0] expected;
    logic [2:0] actual;
    #SETTLE;
    expected = model(level(en_drive), level(range_drive), level(key_drive));
    actual = {enb, eno, bank_on};
    checks++;
    for (int index = 0; index < 3; index++) begin
      if (actual[2-index] !== expected[2-index]) begin
        failures++;
        $display("%s at %0t: %s is %b, model %b (EN %b, RANGE %b, KEY %b)", step, $time,
                 names[index], actual[2-index], expected[2-index], en_drive, range_drive,
                 key_drive);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up
    en_drive = 1'bx;
    range_drive = 1'bx;
    key_drive = 1'bx;
    #SETTLE;
    en_drive = 1'bz;
    range_drive = 1'bz;
    key_drive = 1'bz;
    check("power-up");

    // every combination, open pins included
    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) begin
        for (int k = 0; k < 3; k++) begin
          en_drive = LEVELS[i];
          range_drive = LEVELS[j];
          key_drive = LEVELS[k];
          check("combination");
        end
      end
    end

    // fixed-seed changes
    // about one step in five toggles KEY alone, as keying does
    for (int step = 0; step < CHANGES; step++) begin
      case ($unsigned($random(seed)) % 5)
        0: en_drive = pick($unsigned($random(seed)));
        1: range_drive = pick($unsigned($random(seed)));
        2: key_drive = pick($unsigned($random(seed)));
        3: key_drive = ~level(key_drive);
        default: begin
          en_drive = pick($unsigned($random(seed)));
          range_drive = pick($unsigned($random(seed)));
          key_drive = pick($unsigned($random(seed)));
        end
      endcase
      check("sequence");
    end

    $display("%0d checks of 3 outputs", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
