`timescale 1ns / 1ps

// the same noise at two time steps
module heir_biquad_noise_tb;

  heir_biquad_noise_record #(.STEP_NS(1.0), .SEED(1), .FILE_NAME("noise_main.txt")) main_step ();
  heir_biquad_noise_record #(.STEP_NS(0.25), .SEED(2), .FILE_NAME("noise_fine.txt")) fine_step ();

  initial begin
    wait (main_step.done && fine_step.done);
    $display("noise_records = 2");
    $display("errors = %0d", main_step.errors + fine_step.errors);
    $finish;
  end

endmodule
