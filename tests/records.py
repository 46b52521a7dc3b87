# ----------------------------------------------------------------------------
# records.py   wrdata-style records for the post-script tests
# ----------------------------------------------------------------------------


def write_record(path, codes, garble=None, drop_column=None, release_frame=None, levels=None):
    names = ["time", "v(pd_pin)", "v(valid)"] + [f"v(dout{bit})" for bit in range(10)]
    if levels is not None:
        names += ["v(inp_source)", "v(inn_source)"]
    kept = [index for index, name in enumerate(names) if name != drop_column]
    rows, step = [], 1e-9
    for frame, code in enumerate(codes):
        for sample in range(20):
            valid = 1.2 if 10 <= sample < 14 else 0.0
            bits = [1.2 if (code >> bit) & 1 and valid else 0.0 for bit in range(10)]
            pd = 1.2 if release_frame is not None and (frame, sample) < (release_frame, 5) else 0.0
            values = [(frame * 20 + sample) * step, pd, valid] + bits
            if levels is not None:
                values += [0.4 + levels[frame] / 2, 0.4 - levels[frame] / 2]
            rows.append(" ".join(f"{values[index]:.6e}" for index in kept))
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    path.write_text(" ".join(names[index] for index in kept) + "\n" + "\n".join(rows) + "\n")
