module fantail_ctrl (
    input  logic EN,
    input  logic RANGE,
    input  logic KEY,
    output logic ENB,
    output logic ENO,
    output logic BANK_ON
);

  // enables
  assign ENB = ~EN;
  assign ENO = EN;

  // bank select
  // The bank is held on while EN is low, so its switch nodes rest at VSS and not at VDD,
  // where the fast start-up would lift them past 1.5 V before the bias divider settles.
  // KEY high selects the other range.
  assign BANK_ON = ~(EN & (RANGE ^ KEY));

endmodule
