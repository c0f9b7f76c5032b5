`timescale 1ns / 1ps

// figures of one corner from +model_parameters=FILE, a "name value" pair a line,
// with lines that start with # skipped
package bobgrad_model_parameters;

    function automatic real get(input string name);
        string path;
        string line;
        string key;
        real   value;
        int    handle;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "bobgrad model: no +model_parameters=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "bobgrad model: cannot read %s", path);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", key, value) != 2) begin
                $fclose(handle);
                $fatal(1, "bobgrad model: unreadable line in %s: %s", path, line);
            end
            if (key == name) begin
                $fclose(handle);
                return value;
            end
        end
        $fclose(handle);
        $fatal(1, "bobgrad model: %s has no %s", path, name);
    endfunction

endpackage
