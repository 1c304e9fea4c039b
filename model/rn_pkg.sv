// ---------------------------------------------------------------------------
// rn_pkg.sv : parameter reader and shared types of the model
// ---------------------------------------------------------------------------
package rn_pkg;

  timeunit 1ps;
  timeprecision 1fs;

  // -------------------------------------------------------------------------
  // Grid and sizes
  // -------------------------------------------------------------------------
  localparam int PHASES    = 32;     // far-end samples a UI
  localparam int TAPS      = 66;     // pulse response length in UI
  localparam int GROUPS    = 4;
  localparam int CODES     = 128;
  localparam int FFE_CODES = 9;

  typedef enum logic [2:0] {
    CMP_NORMAL,
    CMP_STUCK0,
    CMP_STUCK1,
    CMP_ALTERNATE,
    CMP_UNDECIDED
  } cmp_mode_e;

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  // Lines are "name index value" in SI units; '#' starts a comment line.
  // Every fault in the file stops the run, so no figure is taken on a
  // default or a zero.
  // The reader is a class of static methods, so that Verilator compiles it
  // once instead of inlining the whole parser at every call of param().
  class params_file;
    static string path;
    static bit    loaded;
    static real   entries[string];

    static function automatic bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    static function automatic bit is_space(byte c);
      return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    static function automatic bit is_index(string text);
      if (text.len() == 0 || text.len() > 6) return 0;
      for (int i = 0; i < text.len(); i++)
        if (!is_digit(text[i])) return 0;
      return 1;
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with a digit on one side of the point
    static function automatic bit is_real(string text);
      int  i = 0;
      int  digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (i < text.len() && text[i] == ".") begin
        i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      end
      if (digits == 0) return 0;
      if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
        i++;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        digits = 0;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (digits == 0) return 0;
      end
      return i == text.len();
    endfunction

    static function automatic void split(string line, ref string fields[$]);
      int start = -1;
      fields.delete();
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0) fields.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (start < 0) begin
          start = i;
        end
      end
    endfunction

    static function automatic void load();
      int    fd;
      int    number = 0;
      string line;
      string fields[$];
      string key;
      real   value;

      if (loaded) return;
      if (!$value$plusargs("params=%s", path))
        $fatal(1, "params: no parameter file given (+params=FILE)");
      fd = $fopen(path, "r");
      if (fd == 0)
        $fatal(1, "params: cannot open %s", path);

      while ($fgets(line, fd) > 0) begin
        number++;
        params_file::split(line, fields);
        if (fields.size() == 0 || fields[0][0] == "#") continue;
        if (fields.size() != 3 || !is_index(fields[1]) || !is_real(fields[2]))
          $fatal(1, "params %s:%0d: not 'name index value': %s", path, number, line);
        key = $sformatf("%s %0d", fields[0], fields[1].atoi());
        if (entries.exists(key))
          $fatal(1, "params %s:%0d: %s given twice", path, number, key);
        void'($sscanf(fields[2], "%f", value));
        entries[key] = value;
      end
      $fclose(fd);

      if (entries.num() == 0)
        $fatal(1, "params: %s holds no values", path);
      loaded = 1;
    endfunction

    static function automatic real get(string name, int index = 0);
      string key;
      load();
      key = $sformatf("%s %0d", name, index);
      if (!entries.exists(key))
        $fatal(1, "params: %s has no %s", path, key);
      return entries[key];
    endfunction
  endclass

  function automatic real param(string name, int index = 0);
    return params_file::get(name, index);
  endfunction

  // -------------------------------------------------------------------------
  // ibal table
  // -------------------------------------------------------------------------
  // Lines "ffe c00 c01 c10 c11" after '#' comment lines, one for every FFE
  // code. Codes pack as the ibal_code pin, pattern 00 in [2:0] to 11 in [11:9].
  function automatic void ibal_table_load(string path, output logic [11:0] codes [FFE_CODES]);
    int    fd;
    int    number = 0;
    string line;
    string fields[$];
    bit    seen [FFE_CODES];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ibal table: cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      int ffe;
      number++;
      params_file::split(line, fields);
      if (fields.size() == 0 || fields[0][0] == "#") continue;
      if (fields.size() != 5) $fatal(1, "ibal table %s:%0d: not 'ffe c00 c01 c10 c11': %s",
                                     path, number, line);
      for (int f = 0; f < 5; f++)
        if (!params_file::is_index(fields[f]) || fields[f].atoi() > ((f == 0) ? FFE_CODES - 1 : 7))
          $fatal(1, "ibal table %s:%0d: '%s' is out of range", path, number, fields[f]);
      ffe = fields[0].atoi();
      if (seen[ffe]) $fatal(1, "ibal table %s:%0d: FFE code %0d given twice", path, number, ffe);
      seen[ffe] = 1;
      for (int pattern = 0; pattern < 4; pattern++)
        codes[ffe][3 * pattern +: 3] = 3'(fields[pattern + 1].atoi());
    end
    $fclose(fd);
    for (int ffe = 0; ffe < FFE_CODES; ffe++)
      if (!seen[ffe]) $fatal(1, "ibal table %s: no line for FFE code %0d", path, ffe);
  endfunction

  // -------------------------------------------------------------------------
  // Seeded Gaussian
  // -------------------------------------------------------------------------
  function automatic real gauss(inout int seed);
    return real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

endpackage
