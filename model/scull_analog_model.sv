// ============================================================================
// scull_analog_model.sv    Real-number model of the SCULL analog level
// ============================================================================

`timescale 1ns / 1ps

module scull_analog_model #(
    parameter PARAMS = "scull_model.params"
) (
    input  logic       BIAS_EN,
    input  logic [4:1] STEER,
    output real        S21_DB,
    output real        NF_DB,
    output real        S11_DB,
    output real        IDD_MA
);

    localparam int  CODES      = 16;
    localparam int  MAX_POINTS = 16;
    localparam real Z0         = 50.0;
    localparam real BOLTZMANN  = 1.380649e-23;
    localparam real T0         = 290.0;
    localparam real STEP_NS    = 1.0;

    // ------------------------------------------------------------------------
    // Parameters of the corner, from the block simulations
    // ------------------------------------------------------------------------

    // input stage, a two-port from RFIN to TANK, for each code and point
    real y11_re [CODES][MAX_POINTS], y11_im [CODES][MAX_POINTS];
    real y12_re [CODES][MAX_POINTS], y12_im [CODES][MAX_POINTS];
    real y21_re [CODES][MAX_POINTS], y21_im [CODES][MAX_POINTS];
    real y22_re [CODES][MAX_POINTS], y22_im [CODES][MAX_POINTS];
    real isc2   [CODES][MAX_POINTS];

    // tank and match seen from TANK, and TANK to RFOUT
    real yt_re [MAX_POINTS], yt_im [MAX_POINTS];
    real ht_re [MAX_POINTS], ht_im [MAX_POINTS];
    real it2   [MAX_POINTS];

    // supply current and bias start-up
    real idd_final [CODES];
    real idd_idle;
    real startup_delay;
    real startup_tau;

    real    freq_hz [MAX_POINTS];
    integer code;
    integer points;
    integer centre;
    real    vdd;

    // ------------------------------------------------------------------------
    // Complex arithmetic on real pairs
    // ------------------------------------------------------------------------

    // Icarus functions take inputs only, so each operation has a real part
    // and an imaginary part of its own.
    function automatic real mul_re(input real ar, ai, br, bi);
        return ar * br - ai * bi;
    endfunction

    function automatic real mul_im(input real ar, ai, br, bi);
        return ar * bi + ai * br;
    endfunction

    function automatic real div_re(input real ar, ai, br, bi);
        return (ar * br + ai * bi) / (br * br + bi * bi);
    endfunction

    function automatic real div_im(input real ar, ai, br, bi);
        return (ai * br - ar * bi) / (br * br + bi * bi);
    endfunction

    function automatic real db20(input real re, im);
        return 10.0 * $log10(re * re + im * im);
    endfunction

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    // The tank loads port 2:  Yl  = Y22 + Yt
    function automatic real load_re(input integer code, point);
        return y22_re[code][point] + yt_re[point];
    endfunction

    function automatic real load_im(input integer code, point);
        return y22_im[code][point] + yt_im[point];
    endfunction

    // input admittance:  Yin = Y11 - Y12 Y21 / Yl
    function automatic real feedback_re(input integer code, point);
        return mul_re(y12_re[code][point], y12_im[code][point], y21_re[code][point], y21_im[code][point]);
    endfunction

    function automatic real feedback_im(input integer code, point);
        return mul_im(y12_re[code][point], y12_im[code][point], y21_re[code][point], y21_im[code][point]);
    endfunction

    function automatic real yin_re(input integer code, point);
        return y11_re[code][point] - div_re(feedback_re(code, point), feedback_im(code, point),
                                            load_re(code, point), load_im(code, point));
    endfunction

    function automatic real yin_im(input integer code, point);
        return y11_im[code][point] - div_im(feedback_re(code, point), feedback_im(code, point),
                                            load_re(code, point), load_im(code, point));
    endfunction

    // S11 = (1 - Z0 Yin) / (1 + Z0 Yin)
    function automatic real s11_db(input integer code, point);
        real a_re, a_im, b_re, b_im;
        a_re = 1.0 - Z0 * yin_re(code, point);
        a_im = -Z0 * yin_im(code, point);
        b_re = 1.0 + Z0 * yin_re(code, point);
        b_im = Z0 * yin_im(code, point);
        return db20(div_re(a_re, a_im, b_re, b_im), div_im(a_re, a_im, b_re, b_im));
    endfunction

    // S21 = -2 Ht Y21 / (Yl (1 + Z0 Yin))
    function automatic real s21_db(input integer code, point);
        real num_re, num_im, match_re, match_im, den_re, den_im;
        num_re   = mul_re(-2.0 * ht_re[point], -2.0 * ht_im[point], y21_re[code][point], y21_im[code][point]);
        num_im   = mul_im(-2.0 * ht_re[point], -2.0 * ht_im[point], y21_re[code][point], y21_im[code][point]);
        match_re = 1.0 + Z0 * yin_re(code, point);
        match_im = Z0 * yin_im(code, point);
        den_re   = mul_re(load_re(code, point), load_im(code, point), match_re, match_im);
        den_im   = mul_im(load_re(code, point), load_im(code, point), match_re, match_im);
        return db20(div_re(num_re, num_im, den_re, den_im), div_im(num_re, num_im, den_re, den_im));
    endfunction

    // The stage is a Norton source at TANK. Its short-circuit noise current
    // (source included) and the tank's add, and the source's own share is
    // |Y21 / (1 + Z0 Y11)|^2 4 k T0 Z0:
    //   F = (isc2 + it2) / (|Y21 / (1 + Z0 Y11)|^2 4 k T0 Z0)
    function automatic real nf_db(input integer code, point);
        real gain_re, gain_im, source_share;
        gain_re = div_re(y21_re[code][point], y21_im[code][point],
                         1.0 + Z0 * y11_re[code][point], Z0 * y11_im[code][point]);
        gain_im = div_im(y21_re[code][point], y21_im[code][point],
                         1.0 + Z0 * y11_re[code][point], Z0 * y11_im[code][point]);
        source_share = (gain_re * gain_re + gain_im * gain_im) * 4.0 * BOLTZMANN * T0 * Z0;
        return 10.0 * $log10((isc2[code][point] + it2[point]) / source_share);
    endfunction

    function automatic real s21_code_db(input integer code);
        return s21_db(code, centre);
    endfunction

    function automatic real idd_final_ma();
        return idd_final[code] * 1e3;
    endfunction

    // ------------------------------------------------------------------------
    // Reading the parameter file
    // ------------------------------------------------------------------------

    initial begin : read_parameters
        integer       file, code, point, count, entries;
        reg [8*256:1] line;
        reg [8*16:1]  key;
        real          re, im, value;
        bit           ended;
        string        path;

        points  = 0;
        centre  = -1;
        ended   = 0;
        entries = 0;
        if (!$value$plusargs("params=%s", path)) path = PARAMS;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "scull_analog_model: cannot open %0s", path);

        while (!$feof(file) && !ended) begin
            line = 0;
            if ($fgets(line, file) == 0) break;
            if ($sscanf(line, "%s", key) != 1 || key == "#") begin
            end else if (key == "end") begin
                ended = 1;
            end else if (key == "corner" || key == "temp") begin
            end else if (key == "vdd") begin
                count = $sscanf(line, "%s %f", key, vdd);
            end else if (key == "points") begin
                count = $sscanf(line, "%s %d", key, points);
                if (points > MAX_POINTS) $fatal(1, "scull_analog_model: %0d points", points);
            end else if (key == "centre") begin
                count = $sscanf(line, "%s %d", key, centre);
            end else if (key == "freq") begin
                count = $sscanf(line, "%s %d %f", key, point, value);
                freq_hz[point] = value;
            end else if (key == "y11" || key == "y12" || key == "y21" || key == "y22") begin
                if ($sscanf(line, "%s %d %d %f %f", key, code, point, re, im) != 5)
                    $fatal(1, "scull_analog_model: unread line %0s", line);
                entries = entries + 1;
                case (key)
                    "y11": begin y11_re[code][point] = re; y11_im[code][point] = im; end
                    "y12": begin y12_re[code][point] = re; y12_im[code][point] = im; end
                    "y21": begin y21_re[code][point] = re; y21_im[code][point] = im; end
                    default: begin y22_re[code][point] = re; y22_im[code][point] = im; end
                endcase
            end else if (key == "isc2") begin
                if ($sscanf(line, "%s %d %d %f", key, code, point, value) != 4)
                    $fatal(1, "scull_analog_model: unread line %0s", line);
                isc2[code][point] = value;
                entries = entries + 1;
            end else if (key == "yt" || key == "ht") begin
                if ($sscanf(line, "%s %d %f %f", key, point, re, im) != 4)
                    $fatal(1, "scull_analog_model: unread line %0s", line);
                entries = entries + 1;
                if (key == "yt") begin yt_re[point] = re; yt_im[point] = im; end
                else begin ht_re[point] = re; ht_im[point] = im; end
            end else if (key == "it2") begin
                if ($sscanf(line, "%s %d %f", key, point, value) != 3)
                    $fatal(1, "scull_analog_model: unread line %0s", line);
                it2[point] = value;
                entries = entries + 1;
            end else if (key == "idd") begin
                if ($sscanf(line, "%s %d %f", key, code, value) != 3)
                    $fatal(1, "scull_analog_model: unread line %0s", line);
                idd_final[code] = value;
                entries = entries + 1;
            end else if (key == "idd_idle") begin
                count = $sscanf(line, "%s %f", key, idd_idle);
            end else if (key == "startup_delay") begin
                count = $sscanf(line, "%s %f", key, startup_delay);
            end else if (key == "startup_tau") begin
                count = $sscanf(line, "%s %f", key, startup_tau);
            end else begin
                $fatal(1, "scull_analog_model: unknown line %0s", line);
            end
        end
        $fclose(file);
        // five entries a code and point, three a point for the tank, and
        // one current a code
        if (!ended || points == 0 || centre < 0 || startup_tau <= 0.0 ||
            entries != 5 * CODES * points + 3 * points + CODES)
            $fatal(1, "scull_analog_model: %0s is incomplete", path);
    end

    // ------------------------------------------------------------------------
    // Bias start-up and the figures of the applied code
    // ------------------------------------------------------------------------

    // After BIAS_EN rises the supply current follows
    //   I(t) = I_final (1 - exp(-(t - t_on - t_delay) / tau))
    // and the gain follows the units' transconductance, which goes as the
    // square root of their current.
    realtime bias_on_at;
    real     share;

    assign code = STEER;

    always @(posedge BIAS_EN) bias_on_at = $realtime;

    // The code's figures change only with STEER; the settling share is
    // followed every STEP_NS.
    real code_s21_db;

    always @(STEER or points) begin
        if (!$isunknown(STEER) && points > 0) begin
            code_s21_db = s21_db(STEER, centre);
            NF_DB       = nf_db(STEER, centre);
            S11_DB      = s11_db(STEER, centre);
        end
    end

    always #(STEP_NS) begin : follow
        real elapsed;
        elapsed = ($realtime - bias_on_at) * 1e-9 - startup_delay;
        if (BIAS_EN !== 1'b1 || elapsed <= 0.0 || $isunknown(STEER))
            share = 0.0;
        else
            share = 1.0 - $exp(-elapsed / startup_tau);
        if ($isunknown(STEER)) begin
            IDD_MA = 1e3 * idd_idle;
            S21_DB = -100.0;
        end else begin
            IDD_MA = 1e3 * (idd_idle + (idd_final[code] - idd_idle) * share);
            S21_DB = share < 0.01 ? -100.0 : code_s21_db + 10.0 * $log10(share);
        end
    end

endmodule
