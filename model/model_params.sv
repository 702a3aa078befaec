// ---------------------------------------------------------------------------
// model_params.sv : parameter file reader and shared model functions
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

package model_params;

  real   values[string];
  string texts[string];
  bit    loaded;
  string file_name;
  int    violations;

  // ---- Parameter file -------------------------------------------------------

  function automatic bit numeric(string text);
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "e" || text[i] == "E"
            || text[i] == "+" || text[i] == "-")) return 1'b0;
    return 1'b1;
  endfunction

  function automatic void load();
    string line, words[$];
    real   value;
    int    fd, number, begin_at;

    if (!$value$plusargs("params=%s", file_name)) $fatal(1, "model: no +params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", file_name);

    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) <= 0) break;
      number++;

      // words up to a comment
      words.delete();
      begin_at = -1;
      for (int i = 0; i <= line.len(); i++) begin
        logic blank = (i == line.len()) || line[i] == " " || line[i] == "\t" || line[i] == "\n"
                      || line[i] == "\r" || line[i] == "#";
        if (!blank && begin_at < 0) begin_at = i;
        if (blank && begin_at >= 0) begin
          words.push_back(line.substr(begin_at, i - 1));
          begin_at = -1;
        end
        if (i < line.len() && line[i] == "#") break;
      end
      if (words.size() == 0) continue;
      if (words.size() != 2) $fatal(1, "model: %s line %0d is not one key and one value: %s", file_name, number, line);

      // a word in place of a number is kept as text (the corner's name)
      if (!numeric(words[1])) begin
        texts[words[0]] = words[1];
        continue;
      end
      if ($sscanf(words[1], "%g", value) != 1)
        $fatal(1, "model: %s line %0d has a garbled number: %s", file_name, number, line);
      values[words[0]] = value;
    end
    $fclose(fd);
    if (values.num() == 0) $fatal(1, "model: %s holds no parameters", file_name);
    loaded = 1'b1;
  endfunction

  function automatic bit has(string key);
    if (!loaded) load();
    return values.exists(key);
  endfunction

  function automatic real get(string key);
    if (!loaded) load();
    if (texts.exists(key)) $fatal(1, "model: %s gives %s as %s, not a number", file_name, key, texts[key]);
    if (!values.exists(key)) $fatal(1, "model: %s has no key %s", file_name, key);
    return values[key];
  endfunction

  function automatic int length(string prefix);
    int size = 0;
    while (has($sformatf("%s[%0d]", prefix, size))) size++;
    if (size == 0) $fatal(1, "model: %s has no %s[0]", file_name, prefix);
    return size;
  endfunction

  // ---- Invariants -----------------------------------------------------------

  function automatic void violation(string text);
    violations++;
    if (violations <= 20) $display("ASSERT %0.6f us %s", $realtime * 1e-9, text);
  endfunction

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // ---- Table interpolation --------------------------------------------------

  function automatic void check_ascending(string name, const ref real axis[]);
    for (int i = 1; i < axis.size(); i++)
      if (axis[i] <= axis[i - 1]) $fatal(1, "model: %s is not ascending at %0d", name, i);
  endfunction

  // index of the segment holding x, clamped to the ends
  function automatic int segment(const ref real axis[], input real x);
    int low = 0, high = axis.size() - 1;
    if (x <= axis[0]) return 0;
    if (x >= axis[high]) return high - 1;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (x < axis[middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  // linear, held at the ends
  function automatic real interp_held(const ref real axis[], const ref real ys[], input real x);
    int  i;
    real weight;
    if (axis.size() == 1) return ys[0];
    if (x <= axis[0]) return ys[0];
    if (x >= axis[axis.size() - 1]) return ys[axis.size() - 1];
    i = segment(axis, x);
    weight = (x - axis[i]) / (axis[i + 1] - axis[i]);
    return ys[i] + weight * (ys[i + 1] - ys[i]);
  endfunction

  // Fritsch-Carlson slopes for a monotone cubic
  function automatic void pchip_slopes(const ref real axis[], const ref real ys[], ref real slopes[]);
    int  n = axis.size();
    real delta[];
    slopes = new[n];
    if (n == 1) begin
      slopes[0] = 0.0;
      return;
    end
    delta = new[n - 1];
    for (int i = 0; i < n - 1; i++) delta[i] = (ys[i + 1] - ys[i]) / (axis[i + 1] - axis[i]);
    slopes[0] = delta[0];
    slopes[n - 1] = delta[n - 2];
    for (int i = 1; i < n - 1; i++) begin
      if (delta[i - 1] * delta[i] <= 0.0) slopes[i] = 0.0;
      else begin
        real w1 = 2.0 * (axis[i + 1] - axis[i]) + (axis[i] - axis[i - 1]);
        real w2 = (axis[i + 1] - axis[i]) + 2.0 * (axis[i] - axis[i - 1]);
        slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i]);
      end
    end
  endfunction

  // Cubic inside the table, straight lines with the end slopes outside it
  function automatic void pchip_eval(const ref real axis[], const ref real ys[], const ref real slopes[],
                                     input real x, output real y, output real dy);
    int  i, n = axis.size();
    real h, t, h00, h10, h01, h11;
    if (n == 1) begin
      y = ys[0];
      dy = 0.0;
      return;
    end
    if (x <= axis[0]) begin
      dy = slopes[0];
      y = ys[0] + dy * (x - axis[0]);
      return;
    end
    if (x >= axis[n - 1]) begin
      dy = slopes[n - 1];
      y = ys[n - 1] + dy * (x - axis[n - 1]);
      return;
    end
    i = segment(axis, x);
    h = axis[i + 1] - axis[i];
    t = (x - axis[i]) / h;
    h00 = (1.0 + 2.0 * t) * (1.0 - t) * (1.0 - t);
    h10 = t * (1.0 - t) * (1.0 - t);
    h01 = t * t * (3.0 - 2.0 * t);
    h11 = t * t * (t - 1.0);
    y = h00 * ys[i] + h10 * h * slopes[i] + h01 * ys[i + 1] + h11 * h * slopes[i + 1];
    dy = ((6.0 * t * t - 6.0 * t) * ys[i] + (3.0 * t * t - 4.0 * t + 1.0) * h * slopes[i]
          + (6.0 * t - 6.0 * t * t) * ys[i + 1] + (3.0 * t * t - 2.0 * t) * h * slopes[i + 1]) / h;
  endfunction

  function automatic real magnitude(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- Exponential helpers --------------------------------------------------

  // (1 - exp(-x)) / x, and (x - 1 + exp(-x)) / x^2, without cancellation near 0
  function automatic real phi1(real x);
    if (x < 1e-4) return 1.0 - x / 2.0 + x * x / 6.0;
    return (1.0 - $exp(-x)) / x;
  endfunction

  function automatic real phi2(real x);
    if (x < 1e-3) return 0.5 - x / 6.0 + x * x / 24.0;
    return (x - 1.0 + $exp(-x)) / (x * x);
  endfunction

  // ---- Seeded generator -----------------------------------------------------

  // xorshift64* with Box-Muller, so that a seed gives one sequence on every simulator
  longint unsigned random_state = 64'h9E3779B97F4A7C15;
  bit              spare_valid;
  real             spare;

  function automatic void seed(longint unsigned value);
    random_state = value ^ 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 64'h1;
    spare_valid = 1'b0;
  endfunction

  function automatic real uniform();
    longint unsigned x = random_state;
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    random_state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

endpackage
