`timescale 1ns / 1fs

// values of one corner and temperature, read from the file given by +params=
// every block asks for its values when it acts, so a testbench can change them between
// conversions with set()
package model_params;

    real    table_values[string];
    bit     loaded = 1'b0;

    function automatic void load();
        string path, name;
        real   value;
        int    file, fields;

        loaded = 1'b1;
        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %e\n", name, value);
            if (fields == 2)
                table_values[name] = value;
            else if (fields > 0)
                $fatal(1, "model: garbled line in %s near %s", path, name);
            else
                break;
        end
        $fclose(file);
    endfunction

    function automatic real get(input string name);
        if (!loaded)
            load();
        if (!table_values.exists(name))
            $fatal(1, "model: no value for %s", name);
        return table_values[name];
    endfunction

    function automatic void set(input string name, input real value);
        if (!loaded)
            load();
        table_values[name] = value;
    endfunction

endpackage
