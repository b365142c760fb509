# ==========================================================================
# case_files.py     Written inputs shared by the measurement checks
# ==========================================================================


def raw_text(title, time, variables, plot="Transient Analysis"):
    # variables: (name as ngspice writes it, kind, trace) for each column
    lines = [f"Title: {title}", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(variables) + 1}", f"No. Points: {len(time)}",
             "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, trace) in enumerate(variables, 1)]
    lines.append("Values:")
    for step, at in enumerate(time):
        lines.append(f" {step}\t{at:.15e}")
        lines += [f"\t{trace[step]:.15e}" for name, kind, trace in variables]
        lines.append("")
    return "\n".join(lines) + "\n"


def write_inputs(folder, files):
    for name, text in files.items():
        if text is not None:
            (folder / name).write_text(text)


def assert_clean_failure(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
