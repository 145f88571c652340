`timescale 1ns/1ps

// Self-checking testbench for the tsubiasref model
module tsubiasref_model_tb;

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

  // operating points
  real window_temps [4] = '{0.0, 20.0, 45.0, 70.0};
  real window_vdds [4] = '{1.14, 1.2, 1.26, 1.32};
  real order_temps [3] = '{0.0, 27.0, 70.0};
  real order_vdds [3] = '{1.14, 1.2, 1.32};

  int checks;
  real start_ns;
  real stop_ns;
  bit hold_off;
  bit hold_valid;
  bit watch_wake;
  real wake_peak;
  int words_by_units [$];
  real iref_by_word [32];

  // A NaN has a magnitude above the bit pattern of infinity. We compare bits, because Verilator
  // folds x != x to false.
  function automatic bit is_nan(real x);
    return ($realtobits(x) & 64'h7fff_ffff_ffff_ffff) > 64'h7ff0_0000_0000_0000;
  endfunction

  function automatic int unshorted_units(logic [4:0] word);
    int units = 47;
    for (int k = 0; k < 5; k++) if (!word[k]) units += 1 << k;
    return units;
  endfunction

  task automatic check(bit passed, string what);
    checks++;
    if (!passed) $fatal(1, "model check failed at %.3f ns: %s", $realtime, what);
  endtask

  task automatic expect_off(string when);
    check(vref == 0.0 && iref == 0.0,
          $sformatf("outputs zero %s, VREF %g V, IREF %g A", when, vref, iref));
  endtask

  task automatic expect_on(string when);
    check(!is_nan(vref) && !is_nan(iref) && vref > 0.0 && iref > 0.0,
          $sformatf("outputs valid %s, VREF %g V, IREF %g A", when, vref, iref));
  endtask

  task automatic wait_ns(real span);
    // The spans follow start_us and stop_us, which are known only at run time.
    // verilator lint_off ZERODLY
    #(span);
    // verilator lint_on ZERODLY
  endtask

  // watch between samples
  initial begin
    forever begin
      @(vref, iref, hold_off, hold_valid, watch_wake);
      if (watch_wake && iref > wake_peak) wake_peak = iref;
      if (hold_off && (vref != 0.0 || iref != 0.0))
        $fatal(1, "model check failed at %.3f ns: outputs not zero with the reference off, VREF %g V, IREF %g A",
               $realtime, vref, iref);
      if (hold_valid && (is_nan(vref) || is_nan(iref)))
        $fatal(1, "model check failed at %.3f ns: NaN output with the reference on", $realtime);
    end
  end

  initial begin
    temp_c = 27.0;
    vdd = 1.2;
    trim = 5'b10000;
    en = 1'b0;
    hold_off = 1'b1;
    hold_valid = 1'b0;
    watch_wake = 1'b0;
    wake_peak = 0.0;
    checks = 0;

    wait (dut.loaded);
    start_ns = dut.start_us * 1000.0;
    stop_ns = dut.stop_us * 1000.0;
    if (start_ns < 10.0 || stop_ns < 10.0)
      $fatal(1, "the testbench needs start_us and stop_us of at least 10 ns");

    // words in order of rising trim resistance
    for (int units = 47; units <= 78; units++)
      for (int word = 0; word < 32; word++)
        if (unshorted_units(5'(word)) == units) words_by_units.push_back(word);
    check(words_by_units.size() == 32, "one word for each count of unshorted units");

    // power-up with EN low
    #1;
    expect_off("with EN low at power-up");

    // start-up, with IREF watched for a peak above its final value
    en = 1'b1;
    watch_wake = 1'b1;
    wait_ns(start_ns / 2.0);
    expect_off("halfway through start_us");
    wait_ns(start_ns / 2.0 - 1.0);
    expect_off("1 ns before start_us has elapsed");
    hold_off = 1'b0;
    #2;
    expect_on("1 ns after start_us has elapsed");
    hold_valid = 1'b1;
    wait_ns(start_ns);
    watch_wake = 1'b0;
    check(wake_peak <= iref, $sformatf("IREF peak %g A on wake-up within its final value %g A", wake_peak, iref));

    // VREF window
    foreach (window_temps[t]) begin
      foreach (window_vdds[v]) begin
        temp_c = window_temps[t];
        vdd = window_vdds[v];
        #1;
        check(!is_nan(vref) && vref >= 0.582 && vref <= 0.618,
              $sformatf("VREF %.6f V within 582 to 618 mV at %g C and %g V", vref, temp_c, vdd));
      end
    end

    // IREF falls as the trim resistance rises
    foreach (order_temps[t]) begin
      foreach (order_vdds[v]) begin
        temp_c = order_temps[t];
        vdd = order_vdds[v];
        for (int word = 0; word < 32; word++) begin
          trim = 5'(word);
          #1;
          check(!is_nan(vref) && !is_nan(iref),
                $sformatf("outputs not NaN at word %05b, %g C and %g V", trim, temp_c, vdd));
          iref_by_word[word] = iref;
        end
        for (int rank = 1; rank < 32; rank++)
          check(iref_by_word[words_by_units[rank]] < iref_by_word[words_by_units[rank - 1]],
                $sformatf("IREF at word %05b below IREF at word %05b at %g C and %g V",
                          5'(words_by_units[rank]), 5'(words_by_units[rank - 1]), temp_c, vdd));
      end
    end
    temp_c = 27.0;
    vdd = 1.2;
    trim = 5'b10000;
    #1;

    // unknown trim bit, where the simulator keeps it
    hold_valid = 1'b0;
    trim = 5'b1x000;
    #1;
    if ($isunknown(trim)) begin
      check(is_nan(iref), "IREF NaN with trim bit 3 unknown");
      check(!is_nan(vref) && vref > 0.0, "VREF valid with trim bit 3 unknown");
    end else begin
      $display("trim X not checked, this simulator has two-state logic");
    end
    trim = 5'b10000;
    #1;
    expect_on("after the trim word is known again");
    hold_valid = 1'b1;

    // EN falls
    en = 1'b0;
    wait_ns(stop_ns - 1.0);
    expect_on("1 ns before stop_us has elapsed");
    #2;
    expect_off("1 ns after stop_us has elapsed");
    hold_off = 1'b1;

    // EN pulse shorter than start_us
    en = 1'b1;
    wait_ns(start_ns / 2.0);
    en = 1'b0;
    wait_ns(start_ns / 2.0 + 1.0);
    expect_off("1 ns after start_us from a short EN pulse");
    wait_ns(start_ns);
    expect_off("two start_us after a short EN pulse");

    // EN unknown, where the simulator keeps it
    en = 1'bx;
    if ($isunknown(en)) begin
      wait_ns(start_ns + 1.0);
      expect_off("with EN unknown for longer than start_us");
    end else begin
      $display("EN X not checked, this simulator has two-state logic");
    end
    en = 1'b0;
    #1;

    // start-up timed from the latest rising edge
    en = 1'b1;
    wait_ns(start_ns / 2.0);
    en = 1'b0;
    wait_ns(stop_ns / 2.0);
    en = 1'b1;
    wait_ns(start_ns - 1.0);
    expect_off("1 ns before start_us from the latest rising edge");
    hold_off = 1'b0;
    #2;
    expect_on("1 ns after start_us from the latest rising edge");

    // EN low for less than stop_us
    en = 1'b0;
    wait_ns(stop_ns / 2.0);
    en = 1'b1;
    wait_ns(stop_ns);
    expect_on("after EN was low for half of stop_us");
    wait_ns(start_ns);
    expect_on("start_us after EN was low for half of stop_us");

    $display("model testbench passed, %0d checks", checks);
    $finish;
  end

endmodule
