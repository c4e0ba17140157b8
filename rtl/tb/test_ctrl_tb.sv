// Self-checking testbench of test_ctrl: power-up with TEST open, then the mode table
`timescale 1ns / 1ps

module test_ctrl_tb;

  localparam int Controls = 6;
  localparam int MaxVectors = 256;
  localparam real Step = 10.0;
  localparam real Sample = 0.5;

  // Each vector is {drive, level, s2, s2b, s3, s3b, en, enb}, written from the mode table.
  logic [Controls+1:0] vectors[MaxVectors];
  string vector_file;
  int count;
  int failures = 0;
  int unknown = 0;
  int samples = 0;
  bit done = 0;

  // TEST pad, open behind the on-chip pull-down until the tester drives it
  logic drive = 1'b0;
  logic level = 1'b0;
  wire test;
  pulldown (test);
  assign test = drive ? level : 1'bz;

  wire s2, s2b, s3, s3b, en, enb;
  test_ctrl dut (
      .test(test),
      .s2(s2),
      .s2b(s2b),
      .s3(s3),
      .s3b(s3b),
      .en(en),
      .enb(enb)
  );
  wire [Controls-1:0] controls = {s2, s2b, s3, s3b, en, enb};

  // unknown outputs, from the first picosecond after power-up to the end
  initial begin
    #0.001;
    while (!done) begin
      samples++;
      if ($isunknown(controls)) begin
        unknown++;
        $display("unknown output at %0.3f ns: test %b, controls %b", $realtime, test, controls);
      end
      #(Sample);
    end
  end

  // mode table
  initial begin
    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("count=%d", count)) begin
      $display("bench error: +vectors and +count are needed");
      $fatal(1);
    end
    if (count < 1 || count > MaxVectors) begin
      $display("bench error: %0d vectors, 1 to %0d allowed", count, MaxVectors);
      $fatal(1);
    end
    $readmemb(vector_file, vectors, 0, count - 1);

    for (int i = 0; i < count; i++) begin
      #(Step / 2);
      drive = vectors[i][Controls+1];
      level = vectors[i][Controls];
      #(Step / 2);
      if (controls !== vectors[i][Controls-1:0]) begin
        failures++;
        $display("mismatch in vector %0d: drive %b, test %b, controls %b, expected %b", i, drive,
                 test, controls, vectors[i][Controls-1:0]);
      end
    end

    #(Step);
    done = 1;
    $display("summary: vectors %0d, failures %0d, unknown %0d, samples %0d", count, failures,
             unknown, samples);
    $finish;
  end

endmodule
