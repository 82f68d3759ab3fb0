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
    flipflop = getattr(generator, "FLIPFLOP", None)
    if flipflop:
        # edge-triggered storage with no reset
        next_state = flipflop["next_state"].replace("!", "~")
        lines += ["  reg IQ = 1'b0;  // Q can power up high or low on the chip, and the model starts it low as "
                  "sign-off does", "  wire IQN = ~IQ;",
                  f"  always @(posedge {flipflop['clocked_on']}) IQ <= {next_state};", ""]
    for port, expression in generator.FUNCTION.items():
        lines.append(f"  assign {port} = {expression.replace('!', '~')};")

    if not outputs:
        lines += ["endmodule", ""]
        lines[0] = f"// {name}.v : behavioural model, written by drecl; the cell has no logic"
        return "\n".join(lines)

    # delays and limits at the middle point of each Liberty table, in ps
    lines += ["", "  specify"]
    data = getattr(generator, "CLOCKED", {}).get("data", ("IQN",))[0]
    for related, output, rise, fall, condition, kind in liberty.arcs(liberty_path, name):
        guard = f"if ({condition}) " if condition else ""
        if kind == "combinational":
            path = f"({related} => {output})"
        elif kind in EDGES:
            # no polarity in the data path: Yosys reads '+:' and '-:' as part selects and refuses them
            path = f"({EDGES[kind]} {related} => ({output} : {data}))"
        else:
            raise ValueError(f"{liberty_path}: {name} has a {kind} arc, which has no Verilog form yet")
        lines.append(f"    {guard}{path} = ({rise * 1000:.1f}, {fall * 1000:.1f});")
    for pin, related, kind, rise, fall in liberty.constraints(liberty_path, name):
        edge = EDGES[kind.replace("setup_", "").replace("hold_", "") + "_edge"]
        limit = max(rise, fall) * 1000
        if kind.startswith("setup"):
            lines.append(f"    $setup({pin}, {edge} {related}, {limit:.1f});")
        else:
            lines.append(f"    $hold({edge} {related}, {pin}, {limit:.1f});")
    for pin, level, width in liberty.pulse_widths(liberty_path, name):
        lines.append(f"    $width({'posedge' if level == 'high' else 'negedge'} {pin}, {width * 1000:.1f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
