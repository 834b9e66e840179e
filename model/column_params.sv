// Reader of the column model's parameter file: one `name = value` a line, comments after * or #.
`timescale 1ns / 1ps

package column_params;

  // a parameter that the file has not given
  localparam real NOT_GIVEN = 0.0 / 0.0;

  // kinds of line
  localparam int BLANK = 0;
  localparam int ENTRY = 1;
  localparam int GARBLED = 2;

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string trim(input string s);
    int first;
    int last;
    first = 0;
    last = s.len() - 1;
    while (first <= last && is_space(s[first])) first++;
    while (last >= first && is_space(s[last])) last--;
    if (first > last) return "";
    return s.substr(first, last);
  endfunction

  // a letter or underscore, then letters, digits and underscores
  function automatic bit is_name(input string s);
    byte c;
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++) begin
      c = s[i];
      if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || c == "_" || (i > 0 && is_digit(c))))
        return 0;
    end
    return 1;
  endfunction

  // a decimal number: sign, digits with at most one point, an optional exponent; no unit, no nan
  function automatic bit is_number(input string s);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && is_digit(s[i])) begin
      i++;
      digits++;
    end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      digits = 0;
      while (i < s.len() && is_digit(s[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  task automatic parse_line(input string line, output int kind, output string name,
                            output real value);
    string text;
    string number;
    int equals;
    text = trim(line);
    kind = GARBLED;
    name = "";
    value = NOT_GIVEN;
    if (text.len() == 0 || text[0] == "*" || text[0] == "#") begin
      kind = BLANK;
    end else begin
      equals = -1;
      for (int i = 0; i < text.len(); i++) if (equals < 0 && text[i] == "=") equals = i;
      if (equals > 0 && equals < text.len() - 1) begin
        name = trim(text.substr(0, equals - 1));
        number = trim(text.substr(equals + 1, text.len() - 1));
        if (is_name(name) && is_number(number)) begin
          kind = ENTRY;
          value = number.atoreal();
        end
      end
    end
  endtask

endpackage
