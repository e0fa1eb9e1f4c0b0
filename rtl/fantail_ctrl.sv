module fantail_ctrl (
    input  logic EN,
    input  logic RANGE,
    output logic ENB,
    output logic ENO,
    output logic BANK_ON,
    output logic BANK_OFF
);

  // enables
  assign ENB = ~EN;
  assign ENO = EN;

  // bank select
  // The bank is held on while EN is low, so its switch nodes rest at VSS and not at VDD,
  // where the fast start-up would lift them past 1.5 V before the bias divider settles.
  assign BANK_ON  = ~(RANGE & EN);
  assign BANK_OFF = RANGE;

endmodule
