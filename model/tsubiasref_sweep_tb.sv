`timescale 1ns/1ps

// Trim sweep of the tsubiasref model at one temperature and supply
module tsubiasref_sweep_tb;

  real temp_c;
  real vdd;
  logic en;
  logic [4:0] trim;
  real vref;
  real iref;

  tsubiasref_model dut (
      .temp_c(temp_c),
      .vdd(vdd),
      .en(en),
      .trim(trim),
      .vref(vref),
      .iref(iref)
  );

  initial begin
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    trim = 5'b10000;
    en = 1'b0;

    // start-up, whole microseconds past start_us
    wait (dut.loaded);
    en = 1'b1;
    repeat ($rtoi(dut.start_us) + 2) #1000;

    // every trim word
    for (int word = 0; word < 32; word++) begin
      trim = 5'(word);
      #1;
      $display("word %0d vref_v %.9e iref_a %.9e", word, vref, iref);
    end
    $finish;
  end

endmodule
