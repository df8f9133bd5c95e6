"""Writes an ngspice ascii raw file of a transient plot, for the short tests of the benches' readers."""


def write_transient(path, vectors):
    """vectors: {name: samples}, 'time' first"""
    names = list(vectors)
    if names[0] != "time":
        raise ValueError("time must lead the vectors")
    points = len(vectors["time"])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines += [f"\t{k}\t{name}\t{kinds[name[0]]}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        row = [vectors[name][k] for name in names]
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]] + [""]
    path.write_text("\n".join(lines) + "\n")
