# ------------------------------------------------------------------------------
# verilog.py : behavioural models with delays from Liberty
# ------------------------------------------------------------------------------
def model(spec, circuit, generator) -> str:
    ports = circuit.ports
    inputs = [port for port in ports if generator.LEVELS.get(port) and port not in generator.FUNCTION]
    outputs = list(generator.FUNCTION)
    supplies = [port for port in ports if port not in inputs and port not in outputs]
    lines = [
        f"// {spec.name}.v : behavioural model, written by drecl",
        "`timescale 1ps/1fs",
        f"module {spec.name} ({', '.join(ports)});",
    ]
    lines += [f"  input  {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  inout  {port};" for port in supplies]
    lines.append("")
    for port, expression in generator.FUNCTION.items():
        lines.append(f"  assign {port} = {expression};")
    lines += ["endmodule", ""]
    return "\n".join(lines)
