// ----------------------------------------------------------------------------
// gc_cell_model.sv    real-number model of one gain cell
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gc_cell_model (
    input  logic wwl,
    input  logic wbl,
    input  logic read,
    input  logic shift_up,
    input  logic shift_down,
    output logic q
);

    localparam int MAX_POINTS = 1024;

    real v;
    real leak_scale = 1.0;
    real cap_scale  = 1.0;
    real margin;

    // ------------------------------------------------------------------------
    // fitted parameters
    // ------------------------------------------------------------------------

    real vdd;
    real v_one;
    real v_zero;
    real v_trip;
    real gain;
    real shift;
    real trip_margin;
    int  points;

    real table_v          [0:MAX_POINTS-1];
    real table_i_low      [0:MAX_POINTS-1];
    real table_i_high     [0:MAX_POINTS-1];
    real table_write_low  [0:MAX_POINTS-1];
    real table_write_high [0:MAX_POINTS-1];
    real table_c          [0:MAX_POINTS-1];

    // ------------------------------------------------------------------------
    // parameter file
    // ------------------------------------------------------------------------

    task automatic load_parameters;
        string  file_name;
        string  line;
        string  key;
        real    value;
        real    column [0:5];
        int     fd;
        int     count;
        int     row;
        bit     in_table;
        bit [7:0] seen;

        if (!$value$plusargs("cell_params=%s", file_name))
            $fatal(1, "gc_cell_model: no +cell_params=FILE given");
        fd = $fopen(file_name, "r");
        if (fd == 0)
            $fatal(1, "gc_cell_model: cannot open %s", file_name);

        seen     = 0;
        row      = 0;
        in_table = 0;
        points   = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;

            if (in_table) begin
                count = $sscanf(line, "%f %f %f %f %f %f", column[0], column[1],
                                column[2], column[3], column[4], column[5]);
                if (count != 6)
                    $fatal(1, "gc_cell_model: bad table line in %s: %s", file_name, line);
                table_v[row]          = column[0];
                table_i_low[row]      = column[1];
                table_i_high[row]     = column[2];
                table_write_low[row]  = column[3];
                table_write_high[row] = column[4];
                table_c[row]          = column[5];
                if (column[5] <= 0.0)
                    $fatal(1, "gc_cell_model: capacitance not positive in %s", file_name);
                if (row > 0 && column[0] <= table_v[row-1])
                    $fatal(1, "gc_cell_model: levels not ascending in %s", file_name);
                row = row + 1;
                if (row == points)
                    in_table = 0;
                continue;
            end

            count = $sscanf(line, "%s %f", key, value);
            if (count != 2)
                $fatal(1, "gc_cell_model: bad line in %s: %s", file_name, line);
            if (key == "vdd") begin
                vdd = value;
                seen[0] = 1;
            end else if (key == "v_one") begin
                v_one = value;
                seen[1] = 1;
            end else if (key == "v_zero") begin
                v_zero = value;
                seen[2] = 1;
            end else if (key == "v_trip") begin
                v_trip = value;
                seen[3] = 1;
            end else if (key == "gain") begin
                gain = value;
                seen[4] = 1;
            end else if (key == "shift") begin
                shift = value;
                seen[5] = 1;
            end else if (key == "trip_margin") begin
                trip_margin = value;
                seen[6] = 1;
            end else if (key == "points") begin
                points = $rtoi(value);
                if (points < 2 || points > MAX_POINTS)
                    $fatal(1, "gc_cell_model: %0d table points in %s", points, file_name);
                in_table = 1;
                seen[7] = 1;
            end
        end
        $fclose(fd);

        if (seen != 8'hff)
            $fatal(1, "gc_cell_model: keys missing from %s (found mask %b, bit 0 vdd to bit 7 points)",
                   file_name, seen);
        if (row != points)
            $fatal(1, "gc_cell_model: %0d of %0d table lines in %s", row, points, file_name);
    endtask

    // ------------------------------------------------------------------------
    // table interpolation
    // ------------------------------------------------------------------------

    function automatic real interpolate(input real level, input int which);
        int  index;
        real fraction;
        real low;
        real high;

        index = $rtoi((level - table_v[0]) / (table_v[1] - table_v[0]));
        if (index < 0)
            index = 0;
        if (index > points - 2)
            index = points - 2;
        fraction = (level - table_v[index]) / (table_v[index+1] - table_v[index]);
        if (fraction < 0.0)
            fraction = 0.0;
        if (fraction > 1.0)
            fraction = 1.0;

        case (which)
            0: begin low = table_i_low[index];      high = table_i_low[index+1];      end
            1: begin low = table_i_high[index];     high = table_i_high[index+1];     end
            2: begin low = table_write_low[index];  high = table_write_low[index+1];  end
            3: begin low = table_write_high[index]; high = table_write_high[index+1]; end
            default: begin low = table_c[index];    high = table_c[index+1];          end
        endcase
        return low + fraction * (high - low);
    endfunction

    function automatic real slope(input real level, input bit bias_high);
        real current;
        real capacitance;

        if (bias_high)
            current = interpolate(level, 1) + (leak_scale - 1.0) * interpolate(level, 3);
        else
            current = interpolate(level, 0) + (leak_scale - 1.0) * interpolate(level, 2);
        capacitance = cap_scale * interpolate(level, 4);
        return -current / capacitance;
    endfunction

    // ------------------------------------------------------------------------
    // lazy integration
    // ------------------------------------------------------------------------

    localparam real MAX_STEP_V = 1.0e-3;

    realtime last_update;
    bit      loaded     = 0;
    bit      held_bias  = 0;
    bit      held_write = 0;

    // Midpoint sub-steps, each bounded to about 1 mV of droop.
    task automatic advance;
        real remaining;
        real step;
        real rate;
        real middle;

        if (!loaded)
            return;
        if (held_write) begin
            v = held_bias ? v_one : v_zero;
        end else begin
            remaining = ($realtime - last_update) * 1.0e-9;
            while (remaining > 0.0) begin
                rate = slope(v, held_bias);
                step = remaining;
                if (rate != 0.0 && MAX_STEP_V / (rate < 0.0 ? -rate : rate) < step)
                    step = MAX_STEP_V / (rate < 0.0 ? -rate : rate);
                middle = v + 0.5 * step * rate;
                v = v + step * slope(middle, held_bias);
                remaining = remaining - step;
            end
        end

        last_update = $realtime;
        held_bias   = (wbl === 1'b1);
        held_write  = (wwl === 1'b1);
        if (held_write)
            v = held_bias ? v_one : v_zero;
    endtask

    initial begin
        v      = 0.0;
        margin = 0.0;
        q      = 1'b0;
        load_parameters();
        loaded      = 1;
        last_update = $realtime;
        held_bias   = (wbl === 1'b1);
        held_write  = (wwl === 1'b1);
        v           = held_write && held_bias ? v_one : v_zero;
    end

    always @(wwl or wbl)
        advance();

    // ------------------------------------------------------------------------
    // sense
    // ------------------------------------------------------------------------

    always @(posedge read) begin
        advance();
        margin = gain * (v - v_trip) + (shift_up ? shift : 0.0) - (shift_down ? shift : 0.0);
        q = (margin > 0.0);
    end

endmodule
