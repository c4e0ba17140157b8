// Test-mode decode of TEST into the mux and loop filter controls
module test_ctrl (
    input  logic test,
    output logic s2,
    output logic s2b,
    output logic s3,
    output logic s3b,
    output logic en,
    output logic enb
);

  // S2, VFORCE to VC
  assign s2  = test;
  assign s2b = ~test;

  // S3, VENV to ATEST
  assign s3  = test;
  assign s3b = ~test;

  // loop filter enable, off in test mode
  assign en  = ~test;
  assign enb = test;

endmodule
