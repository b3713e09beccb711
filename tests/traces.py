def write_trace(path, intervals, stop, high=1.2):
    """A trace as the run driver writes it: a line at zero, two lines at each edge, a line at the stop."""
    lines = ["0.000000000000e+00 0"]
    for rise, fall in intervals:
        lines += [f"{rise:.12e} 0", f"{rise:.12e} {high}", f"{fall:.12e} {high}", f"{fall:.12e} 0"]
    lines.append(f"{stop:.12e} 0")
    path.write_text("\n".join(lines) + "\n")
    return str(path)
