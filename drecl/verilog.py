# ------------------------------------------------------------------------------
# verilog.py : behavioural models with delays from Liberty
# ------------------------------------------------------------------------------
from pathlib import Path

from drecl import liberty


def model(name: str, generator, liberty_path: Path) -> str:
    ports = generator.PORTS
    outputs = list(generator.FUNCTION)
    inputs = [port for port in ports if port in generator.LEVELS and port not in outputs]
    drives = [port for port in getattr(generator, "DRIVES", ()) if port not in outputs]
    supplies = [port for port in ports if port not in inputs and port not in outputs and port not in drives]
    lines = [
        f"// {name}.v : behavioural model, written by drecl; delays from {Path(liberty_path).as_posix()}",
        "`timescale 1ps/1fs",
        f"module {name} ({', '.join(ports)});",
    ]
    lines += [f"  input  {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs + drives]
    lines += [f"  inout  {port};" for port in supplies]
    lines.append("")
    latch = getattr(generator, "LATCH", None)
    if latch:
        # level-sensitive storage, as the Liberty latch group states it
        lines += ["  reg IQ;", f"  always @* if ({latch['enable']}) IQ = {latch['data_in']};",
                  "  wire IQN = ~IQ;", ""]
    for port, expression in generator.FUNCTION.items():
        lines.append(f"  assign {port} = {expression.replace('!', '~')};")

    if not outputs:
        lines += ["endmodule", ""]
        lines[0] = f"// {name}.v : behavioural model, written by drecl; the cell has no logic"
        return "\n".join(lines)

    # delays at the middle point of each Liberty table, in ps
    lines += ["", "  specify"]
    for related, output, rise, fall, condition in liberty.arcs(liberty_path, name):
        guard = f"if ({condition}) " if condition else ""
        lines.append(f"    {guard}({related} => {output}) = ({rise * 1000:.1f}, {fall * 1000:.1f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)
