// Fujrel test-mode logic bench
`timescale 1ns / 1ps

module fujrel_monitor_model #(
    parameter real VREF = 0.6,
    parameter int UNITS = 171,
    parameter int CODE0_TAP = 91,
    parameter int HYSTERESIS_UNITS = 7,
    parameter real BIAS_OK_V = 0.75,
    parameter real RELEASE_NS = 40000.0
) (
    input  real        vdd,
    input  real        force_pin,
    input  logic       test_en,
    input  logic [4:0] trim,
    output logic       nrst,
    output logic       tout
);

  logic bad;
  logic bias_ok;
  logic test_mode;
  logic delay_reset;
  real  sense;
  real  ratio;
  real  top;
  int   tap;

  // Compare the selected tap with the reference, on the bypassed string while BAD
  // TRIM3 shorts half a unit and TRIM4 a whole unit at the top of the string.
  always @(vdd or force_pin or test_en or trim) begin
    test_mode = test_en === 1'b1;
    bias_ok   = vdd > BIAS_OK_V;
    sense     = test_mode ? force_pin : vdd;
    tap       = CODE0_TAP + trim[2:0];
    top       = real'(UNITS) - 0.5 * trim[3] - 1.0 * trim[4];
    if (!bias_ok || $isunknown(trim)) begin
      bad = 1'b1;
    end else if (bad === 1'b1) begin
      ratio = real'(tap - HYSTERESIS_UNITS) / (top - HYSTERESIS_UNITS);
      if (sense * ratio > VREF) bad = 1'b0;
    end else begin
      ratio = real'(tap) / top;
      if (sense * ratio < VREF) bad = 1'b1;
    end
    tout        = test_mode && bias_ok && !bad;
    delay_reset = !bias_ok || (bad && !test_mode);
  end

  // Release NRST a fixed delay after the last reset of the delay capacitor
  // NRST stays unknown until the rail first moves, so the logic sees a falling edge on its reset.
  always begin
    wait (delay_reset === 1'b1);
    nrst = 1'b0;
    wait (delay_reset === 1'b0);
    fork
      #(RELEASE_NS);
      wait (delay_reset === 1'b1);
    join_any
    disable fork;
    if (delay_reset === 1'b0) nrst = 1'b1;
  end

endmodule

module logic_tb;

  localparam logic [15:0] KEY = 16'hA5C3;
  localparam real TCK_HALF_NS = 50.0;
  localparam real VREF = 0.6;
  localparam real TRIP_TOLERANCE = 1.0e-3;
  localparam logic [4:0] MID_CODE = 5'b00100;
  localparam logic [4:0] FUSE_CODE = 5'b01110;

  logic       tck = 1'b0;
  logic       tdi = 1'b0;
  logic [4:0] trim_fuse = 5'b00000;
  real        vdd = 0.0;
  real        force_pin = 0.0;
  logic       nrst;
  logic       tout;
  logic       test_en;
  logic [4:0] trim;

  int checks = 0;
  int failures = 0;
  int entries = 0;
  int nrst_falls = 0;
  int unknown_outputs = 0;
  int trim_changes = 0;
  bit reset_seen = 1'b0;

  fujrel_test #(.KEY(KEY)) dut (
      .tck(tck),
      .tdi(tdi),
      .rst_n(nrst),
      .trim_fuse(trim_fuse),
      .test_en(test_en),
      .trim(trim)
  );

  fujrel_monitor_model monitor (
      .vdd(vdd),
      .force_pin(force_pin),
      .test_en(test_en),
      .trim(trim),
      .nrst(nrst),
      .tout(tout)
  );

  // Count events that the checks look back on
  always @(posedge test_en) entries++;
  always @(trim) trim_changes++;

  always @(negedge nrst) begin
    nrst_falls++;
    reset_seen = 1'b1;
  end

  // Reduce with xor, because this Icarus gives $isunknown of a concatenation as 1
  function automatic bit outputs_known();
    return (^{test_en, trim, tout, nrst}) !== 1'bx;
  endfunction

  // Sample each output change once the registers have settled
  always @(test_en or trim or tout or nrst) begin
    #1ps;
    if (reset_seen && !outputs_known()) begin
      unknown_outputs++;
      $display("INFO unknown output at %.3f us: TEST_EN %b TRIM %b TOUT %b NRST %b", $realtime / 1.0e3,
               test_en, trim, tout, nrst);
    end
  end

  task automatic check(input bit pass, input string name, input string detail);
    checks++;
    if (pass) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic shift_bit(input logic bit_value);
    tdi = bit_value;
    #(TCK_HALF_NS) tck = 1'b1;
    #(TCK_HALF_NS) tck = 1'b0;
  endtask

  task automatic shift_lsb_first(input logic [15:0] word, input int count);
    for (int i = 0; i < count; i++) shift_bit(word[i]);
  endtask

  task automatic shift_msb_first(input logic [15:0] word);
    for (int i = 15; i >= 0; i--) shift_bit(word[i]);
  endtask

  // Name a code by its coarse part and its fine bits TRIM4 TRIM3
  function automatic string code_name(input logic [4:0] code);
    return $sformatf("code %0d fine %02b", code[2:0], code[4:3]);
  endfunction

  // Shift five code bits LSB first, and check that the present code holds until the fifth
  task automatic load_code(input logic [4:0] code, input logic [4:0] present);
    int changes_before;
    changes_before = trim_changes;
    for (int i = 0; i < 4; i++) begin
      shift_bit(code[i]);
      check(trim === present, $sformatf("%s kept after code bit %0d", code_name(present), i + 1),
            $sformatf("TRIM %05b", trim));
    end
    shift_bit(code[4]);
    check(trim === code, {"five code bits load ", code_name(code)}, $sformatf("TRIM %05b", trim));
    check(trim_changes == changes_before + 1, {"the five bits of ", code_name(code), " apply together"},
          $sformatf("%0d changes of TRIM", trim_changes - changes_before));
  endtask

  // Flush the key window with zeros, so no pattern runs on from the one before
  task automatic flush_window();
    repeat (16) shift_bit(1'b0);
  endtask

  // Ramp a rail in 0.5 mV steps of 100 ns
  task automatic ramp_rail(input real target);
    while (vdd < target - 0.25e-3 || vdd > target + 0.25e-3) begin
      vdd = vdd < target ? vdd + 0.5e-3 : vdd - 0.5e-3;
      #100;
    end
    vdd = target;
    #100;
  endtask

  task automatic ramp_force(input real target);
    while (force_pin < target - 0.25e-3 || force_pin > target + 0.25e-3) begin
      force_pin = force_pin < target ? force_pin + 0.5e-3 : force_pin - 0.5e-3;
      #100;
    end
    force_pin = target;
    #100;
  endtask

  // Trip points by the divider's unit counts
  function automatic real top_units(input logic [4:0] code);
    return 171.0 - 0.5 * code[3] - 1.0 * code[4];
  endfunction

  function automatic real falling_trip(input logic [4:0] code);
    return VREF * top_units(code) / real'(91 + code[2:0]);
  endfunction

  function automatic real rising_trip(input logic [4:0] code);
    return VREF * (top_units(code) - 7.0) / real'(84 + code[2:0]);
  endfunction

  function automatic string volts(input real value);
    return $sformatf("%.4f V", value);
  endfunction

  // Sweep FORCE down and up through both trips and compare them with the code's
  task automatic sweep_force(input logic [4:0] code, input string label);
    real fall_at;
    real rise_at;
    int  falls_before;
    fall_at = -1.0;
    rise_at = -1.0;
    falls_before = nrst_falls;
    ramp_force(1.2);
    check(tout === 1'b1, {label, " TOUT high at FORCE 1.2 V"}, $sformatf("TOUT %b", tout));

    while (force_pin > 0.95) begin
      force_pin = force_pin - 0.5e-3;
      #100;
      if (fall_at < 0.0 && tout === 1'b0) fall_at = force_pin;
    end
    check(fall_at > 0.0 && fall_at < falling_trip(code) + TRIP_TOLERANCE
          && fall_at > falling_trip(code) - TRIP_TOLERANCE,
          {label, " TOUT falls at the code's falling trip"},
          {"fell at ", volts(fall_at), ", expected ", volts(falling_trip(code))});

    while (force_pin < 1.2) begin
      force_pin = force_pin + 0.5e-3;
      #100;
      if (rise_at < 0.0 && tout === 1'b1) rise_at = force_pin;
    end
    check(rise_at > 0.0 && rise_at < rising_trip(code) + TRIP_TOLERANCE
          && rise_at > rising_trip(code) - TRIP_TOLERANCE,
          {label, " TOUT rises at the code's rising trip"},
          {"rose at ", volts(rise_at), ", expected ", volts(rising_trip(code))});
    check(nrst_falls == falls_before && nrst === 1'b1, {label, " NRST held high through the sweep"},
          $sformatf("%0d falls of NRST", nrst_falls - falls_before));
  endtask

  // Step the rail down through the falling trip and back up to the release
  task automatic rail_cycle(input logic [4:0] code, input string label);
    real    fall_at;
    real    rise_at;
    realtime rise_time;
    realtime release_time;
    fall_at = -1.0;
    rise_at = -1.0;
    rise_time = 0.0;
    release_time = 0.0;

    while (vdd > 1.0) begin
      vdd = vdd - 0.5e-3;
      #100;
      if (fall_at < 0.0 && nrst === 1'b0) fall_at = vdd;
    end
    check(fall_at > falling_trip(code) - TRIP_TOLERANCE && fall_at < falling_trip(code) + TRIP_TOLERANCE,
          {label, " NRST falls at the code's falling trip"},
          {"fell at ", volts(fall_at), ", expected ", volts(falling_trip(code))});

    while (vdd < 1.2) begin
      vdd = vdd + 0.5e-3;
      #100;
      if (rise_at < 0.0 && vdd > rising_trip(code)) begin
        rise_at = vdd;
        rise_time = $realtime;
      end
    end
    for (int i = 0; i < 1000 && nrst !== 1'b1; i++) #100;
    release_time = $realtime;
    check(nrst === 1'b1 && release_time - rise_time > 20.0e3 && release_time - rise_time < 80.0e3,
          {label, " NRST releases 20 to 80 us after the rising trip"},
          $sformatf("NRST %b, %.1f us after the rising trip", nrst, (release_time - rise_time) / 1.0e3));
    check(tout === 1'b0, {label, " TOUT low outside test mode"}, $sformatf("TOUT %b", tout));
  endtask

  // Shift a pattern that must not enter test mode
  task automatic check_no_entry(input logic [15:0] word, input bit msb_first, input string name);
    int entries_before;
    flush_window();
    entries_before = entries;
    if (msb_first) shift_msb_first(word);
    else shift_lsb_first(word, 16);
    repeat (5) shift_bit(1'b0);
    check(entries == entries_before && test_en === 1'b0 && trim === (trim_fuse ^ MID_CODE), name,
          $sformatf("pattern %h: %0d entries, TEST_EN %b TRIM %05b", word, entries - entries_before,
                    test_en, trim));
  endtask

  initial begin
    logic [15:0] wrong_key;
    int falls_before;

    force_pin = 1.2;
    #100;

    // Power up with blank fuses and check the reset
    ramp_rail(0.3);
    check(nrst === 1'b0 && test_en === 1'b0 && trim === MID_CODE,
          "reset at power-up clears test mode and selects code 4 fine 00",
          $sformatf("NRST %b TEST_EN %b TRIM %05b", nrst, test_en, trim));
    check(outputs_known(), "reset leaves no unknown or floating output",
          $sformatf("TEST_EN %b TRIM %b TOUT %b NRST %b", test_en, trim, tout, nrst));
    ramp_rail(1.2);
    for (int i = 0; i < 1000 && nrst !== 1'b1; i++) #100;
    check(nrst === 1'b1 && test_en === 1'b0 && tout === 1'b0, "power-up releases NRST outside test mode",
          $sformatf("NRST %b TEST_EN %b TOUT %b", nrst, test_en, tout));

    // Trip the rail at blank fuses
    rail_cycle(MID_CODE, "blank fuses:");

    // Map every fuse code
    for (int fuse = 0; fuse < 32; fuse++) begin
      trim_fuse = fuse[4:0];
      #100;
      check(trim === (fuse[4:0] ^ MID_CODE) && test_en === 1'b0,
            $sformatf("fuses %05b select %s", fuse[4:0], code_name(fuse[4:0] ^ MID_CODE)),
            $sformatf("TRIM %05b", trim));
    end

    // Trip the rail with both fine fuses blown
    trim_fuse = 5'b11000;
    #100;
    rail_cycle(5'b11100, "fuses 11000:");
    trim_fuse = 5'b00000;
    #100;

    // Idle with the test pins tied low
    falls_before = nrst_falls;
    repeat (200) shift_bit(1'b0);
    check(test_en === 1'b0 && entries == 0 && trim === MID_CODE, "tied-low TCK and TDI leave test mode off",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));

    // Try the key with each bit wrong, then MSB first
    for (int i = 0; i < 16; i++) begin
      wrong_key = KEY ^ (16'h1 << i);
      check_no_entry(wrong_key, 1'b0, $sformatf("key with bit %0d wrong does not enter", i));
    end
    check_no_entry(KEY, 1'b1, "key shifted MSB first does not enter");
    check_no_entry(~KEY, 1'b0, "complement outside test mode does not enter");

    // Shift the key while NRST is low
    ramp_rail(1.0);
    check(nrst === 1'b0, "rail at 1.0 V asserts NRST", $sformatf("NRST %b", nrst));
    check_no_entry(KEY, 1'b0, "key while NRST is low does not enter");
    ramp_rail(1.2);
    for (int i = 0; i < 1000 && nrst !== 1'b1; i++) #100;

    // Enter by the key, with fuses that select code 6 fine 01
    trim_fuse = FUSE_CODE ^ MID_CODE;
    flush_window();
    shift_lsb_first(KEY, 15);
    check(test_en === 1'b0 && trim === FUSE_CODE, "no entry before the last key bit",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));
    shift_bit(KEY[15]);
    check(test_en === 1'b1, "key enters test mode", $sformatf("TEST_EN %b", test_en));
    check(trim === MID_CODE, "entry selects code 4 fine 00 before the code bits", $sformatf("TRIM %05b", trim));
    check(tout === 1'b1, "TOUT enabled in test mode", $sformatf("TOUT %b", tout));

    // Follow FORCE at code 4 fine 00
    sweep_force(MID_CODE, "code 4 fine 00:");

    // Load code 6 fine 10, whose bits read MSB first would give code 5 fine 01
    load_code(5'b10110, MID_CODE);
    repeat (5) shift_bit(1'b0);
    check(trim === 5'b10110, "later bits leave the code", $sformatf("TRIM %05b", trim));
    sweep_force(5'b10110, "code 6 fine 10:");

    // Restart the load with the key and change to code 3 fine 01
    shift_lsb_first(KEY, 16);
    check(test_en === 1'b1 && trim === 5'b10110, "key in test mode keeps the present code",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));
    load_code(5'b01011, 5'b10110);
    sweep_force(5'b01011, "code 3 fine 01:");

    // Leave by the complement
    shift_lsb_first(~KEY, 15);
    check(test_en === 1'b1, "test mode holds before the last complement bit",
          $sformatf("TEST_EN %b", test_en));
    shift_bit(~KEY[15]);
    check(test_en === 1'b0, "complement leaves test mode", $sformatf("TEST_EN %b", test_en));
    check(trim === FUSE_CODE, "fuse code back after the complement", $sformatf("TRIM %05b", trim));
    check(tout === 1'b0, "TOUT low after the complement", $sformatf("TOUT %b", tout));

    // Enter again and load code 1 fine 01, whose bits read MSB first would give code 2 fine 10
    flush_window();
    shift_lsb_first(KEY, 16);
    check(test_en === 1'b1 && trim === MID_CODE, "entry after the complement starts at code 4 fine 00",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));
    load_code(5'b01001, MID_CODE);

    // Leave by NRST on a power-down in test mode
    ramp_force(1.0);
    check(nrst === 1'b1 && test_en === 1'b1, "rail held up while FORCE is below the trip",
          $sformatf("NRST %b TEST_EN %b", nrst, test_en));
    ramp_force(1.2);
    falls_before = nrst_falls;
    while (vdd > 0.0 && nrst === 1'b1) begin
      vdd = vdd - 2.0e-3;
      #10;
    end
    check(nrst_falls == falls_before + 1 && test_en === 1'b0, "NRST low leaves test mode",
          $sformatf("NRST %b TEST_EN %b at %s", nrst, test_en, volts(vdd)));
    check(trim === FUSE_CODE && outputs_known(),
          "reset in test mode restores the fuse code",
          $sformatf("TRIM %05b TOUT %b", trim, tout));
    ramp_rail(0.0);
    ramp_rail(1.2);
    for (int i = 0; i < 1000 && nrst !== 1'b1; i++) #100;
    check(nrst === 1'b1 && test_en === 1'b0 && tout === 1'b0, "power-up after test mode stays out of it",
          $sformatf("NRST %b TEST_EN %b TOUT %b", nrst, test_en, tout));

    // Enter once more after the reset
    flush_window();
    shift_lsb_first(KEY, 16);
    check(test_en === 1'b1 && trim === MID_CODE, "entry after NRST starts at code 4 fine 00",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));
    shift_lsb_first(~KEY, 16);
    check(test_en === 1'b0 && trim === FUSE_CODE, "complement leaves test mode again",
          $sformatf("TEST_EN %b TRIM %05b", test_en, trim));

    check(unknown_outputs == 0, "no unknown output after the first reset",
          $sformatf("%0d unknown outputs", unknown_outputs));

    $display("SUMMARY checks %0d failures %0d", checks, failures);
    $finish(0);
  end

  // Stop a run that hangs
  initial begin
    #20ms;
    $display("FAIL bench timed out at %.1f us", $realtime / 1.0e3);
    $display("SUMMARY checks %0d failures %0d", checks + 1, failures + 1);
    $finish(0);
  end

endmodule
