// Real-number model of one LOFIC column, from the photodiode to the comparator's decision.
`timescale 1ns / 1ps

module lofic_column_model (
  input  logic       RST,
  input  logic       TG,
  input  logic       SG,
  input  logic       SEL,
  input  logic       FBEN,
  input  logic       FBOFF,
  input  logic [3:0] FE,
  input  logic       INJ5,
  input  logic       INJ8,
  input  logic       SA,
  input  logic       SB,
  input  logic       AZA,
  input  logic       AZB,
  input  logic       AZO,
  input  logic       XFER,
  input  logic       LATCH,
  input  real        PHOTO,
  output logic       CMP
);

  localparam real TARGET_RATIO = 1.6;
  localparam int  UNITS_OFF    = 5;
  localparam int  UNITS_ON     = 8;

  // PARAMETERS
  real c_off;
  real c_on[16];
  real q_unit;
  real vrst;
  real gain_sf;
  real gain_share;
  real offset;
  real resolution;
  real c_fd;
  real pd_well;

  // Ratio of every code and the code nearest the target, for the benches.
  real ratio[16];
  int  best_code;
  bit  ready = 1'b0;

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line.getc(i) == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit is_space(input byte character);
    return character inside {" ", "\t", "\n", "\r"};
  endfunction

  // $sscanf under Verilator returns -1 when a string ends before its format, so the fields
  // are split here and each number is checked for leftover text.
  function automatic void split_fields(input string line, ref string fields[$]);
    int start;
    fields.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line.getc(i))) begin
        if (start >= 0)
          fields.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit read_number(input string text, output real value);
    string rest;
    int    count;
    for (int i = 0; i < text.len(); i++)
      if (!(text.getc(i) inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9", "+", "-", ".", "e", "E"}))
        return 1'b0;
    rest  = "";
    value = 0.0;
    count = $sscanf(text, "%f%s", value, rest);
    return count != 0 && rest == "";
  endfunction

  // Every value is checked as it is read, and a missing or doubled name stops the run,
  // so a parameter bench that wrote a bad file fails rather than simulating defaults.
  task automatic read_params(input string file);
    int    fd;
    int    line_number;
    int    index;
    string line;
    string fields[$];
    string name;
    string text;
    real   value;
    bit    seen[string];
    string required[$];

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "lofic_column_model: cannot open parameter file '%s'", file);

    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      while (line.len() > 0 && line.getc(line.len() - 1) inside {"\n", "\r"})
        line = line.substr(0, line.len() - 2);
      split_fields(strip_comment(line), fields);
      if (fields.size() == 0)
        continue;
      if (fields.size() != 2)
        $fatal(1, "%s:%0d: expected 'name value', read '%s'", file, line_number, line);
      name = fields[0];
      text = fields[1];
      if (!read_number(text, value))
        $fatal(1, "%s:%0d: '%s' is not a number", file, line_number, text);
      if (seen.exists(name))
        $fatal(1, "%s:%0d: %s is given twice", file, line_number, name);
      seen[name] = 1'b1;

      case (name)
        "c_off":      c_off = value;
        "q_unit":     q_unit = value;
        "vrst":       vrst = value;
        "gain_sf":    gain_sf = value;
        "gain_share": gain_share = value;
        "offset":     offset = value;
        "resolution": resolution = value;
        "c_fd":       c_fd = value;
        "pd_well":    pd_well = value;
        default: begin
          index = -1;
          for (int code = 0; code < 16; code++)
            if (name == $sformatf("c_on_%0d", code))
              index = code;
          if (index >= 0)
            c_on[index] = value;
          else
            $warning("%s:%0d: unknown name %s ignored", file, line_number, name);
        end
      endcase
    end
    $fclose(fd);

    required = '{"c_off", "q_unit", "vrst", "gain_sf", "gain_share", "offset", "resolution", "c_fd",
                 "pd_well"};
    for (int code = 0; code < 16; code++)
      required.push_back($sformatf("c_on_%0d", code));
    foreach (required[i])
      if (!seen.exists(required[i]))
        $fatal(1, "%s: required name %s is missing", file, required[i]);

    // CSX alone is the node less FD, so each capacitance must exceed c_fd.
    if (!(c_fd > 0.0) || !(c_off > c_fd) || !(q_unit > 0.0) || !(gain_sf > 0.0) || !(gain_share > 0.0)
        || resolution < 0.0 || pd_well < 0.0)
      $fatal(1, "%s: c_fd, c_off - c_fd, q_unit and the gains must be positive, resolution and pd_well not negative",
             file);
    for (int code = 0; code < 16; code++)
      if (!(c_on[code] > c_fd))
        $fatal(1, "%s: c_on_%0d must exceed c_fd", file, code);

    // EXHAUSTIVE BEST CODE
    best_code = 0;
    for (int code = 0; code < 16; code++) begin
      ratio[code] = TARGET_RATIO * drop_off() / drop_on(code);
      if (magnitude(ratio[code] - TARGET_RATIO) < magnitude(ratio[best_code] - TARGET_RATIO))
        best_code = code;
    end
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic real drop_off();
    return UNITS_OFF * q_unit / c_off;
  endfunction

  function automatic real drop_on(input int code);
    return UNITS_ON * q_unit / c_on[code];
  endfunction

  // STATE
  real v_csx;        // CSX, or FD and CSX together while SG is on
  real v_fd;
  real q_pd;         // photodiode charge, in C
  real v_col;
  real bottom_a, bottom_b;
  real held_a, held_b;   // change of each sampling capacitor's top plate since its clamp opened
  real v_pair;
  real photo_last;
  realtime t_last;

  logic       rst_q, tg_q, sg_q, inj5_q, inj8_q, latch_q;
  bit         tick = 1'b0;

  // Between strobes the loop is held, and each strobe settles CSX to the charge over
  // c_on, so the model takes the settled value at once and reads FBOFF alone for the mode.
  function automatic real c_node();
    return FBOFF ? c_off : c_on[FE];
  endfunction

  // Charge taken off the node that holds CSX.
  function automatic void land_on_csx(input real charge);
    if (SG) begin
      v_csx = v_csx - charge / c_node();
      v_fd  = v_csx;
    end else begin
      v_csx = v_csx - charge / (c_node() - c_fd);
    end
  endfunction

  function automatic void land_on_fd(input real charge);
    if (SG)
      land_on_csx(charge);
    else
      v_fd = v_fd - charge / c_fd;
  endfunction

  initial begin
    string file;
    CMP = 1'b0;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "lofic_column_model: no +params=FILE given");
    read_params(file);
    v_csx      = vrst;
    v_fd       = vrst;
    q_pd       = 0.0;
    v_col      = gain_sf * vrst;
    bottom_a   = v_col;
    bottom_b   = v_col;
    held_a     = 0.0;
    held_b     = 0.0;
    v_pair     = offset;
    photo_last = 0.0;
    t_last     = $realtime;
    {rst_q, tg_q, sg_q, inj5_q, inj8_q, latch_q} = '0;
    ready      = 1'b1;
  end

  // COL is brought up to date every 10 ns, so that a waveform shows the exposure as it runs.
  always #10 tick = ~tick;

  always @(RST, TG, SG, SEL, FBOFF, FE, INJ5, INJ8, SA, SB, AZA, AZB, XFER, LATCH, PHOTO, tick) begin
    if (ready) begin

      // PHOTODIODE
      // The photocurrent since the last event lands first, under the old controls.
      q_pd = q_pd + photo_last * ($realtime - t_last) * 1e-9;
      if (q_pd < 0.0)
        q_pd = 0.0;
      if (q_pd > pd_well) begin
        land_on_fd(q_pd - pd_well);
        q_pd = pd_well;
      end
      photo_last = PHOTO;
      t_last     = $realtime;

      if (TG && !tg_q) begin
        land_on_fd(q_pd);
        q_pd = 0.0;
      end

      // SEPARATION GATE
      if (SG && !sg_q) begin
        v_csx = (c_fd * v_fd + (c_node() - c_fd) * v_csx) / c_node();
        v_fd  = v_csx;
      end

      // INJECTOR
      // A rising INJ steps the group's bottom plates from VINJ to 0 and pulls CSX down.
      if (INJ5 != inj5_q)
        land_on_csx(INJ5 ? UNITS_OFF * q_unit : -UNITS_OFF * q_unit);
      if (INJ8 != inj8_q)
        land_on_csx(INJ8 ? UNITS_ON * q_unit : -UNITS_ON * q_unit);

      // RESET
      if (RST) begin
        v_csx = vrst;
        if (SG)
          v_fd = vrst;
      end

      // FOLLOWER
      if (SEL)
        v_col = gain_sf * v_fd;

      // SAMPLING NETWORK
      // A closed sample switch ties the bottom plate to COL, and a closed clamp holds the
      // top plate, so the top moves only with the bottom while both are open to it.
      if (!AZA && SA)
        held_a = held_a + v_col - bottom_a;
      if (!AZB && SB)
        held_b = held_b + v_col - bottom_b;
      if (AZA)
        held_a = 0.0;
      if (AZB)
        held_b = 0.0;
      if (SA)
        bottom_a = v_col;
      if (SB)
        bottom_b = v_col;

      // COMPARATOR
      // The held changes are signed, negative for a drop, so a larger drop on CA drives
      // CMP low, as the cal bench's decisions do. Below the resolution the latch keeps its
      // last decision.
      if (LATCH && !latch_q) begin
        v_pair = (XFER ? gain_share * (held_a - held_b) : 0.0) + offset;
        if (magnitude(v_pair) >= resolution)
          CMP <= #2 (v_pair > 0.0);
      end

      {rst_q, tg_q, sg_q, inj5_q, inj8_q, latch_q} = {RST, TG, SG, INJ5, INJ8, LATCH};
    end
  end

endmodule
