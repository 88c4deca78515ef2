# -----------------------------------------------------------------------------
# wrdata.py : tables in ngspice's wrdata layout for the tests
# -----------------------------------------------------------------------------


def write_table(path, x, *columns):
    with open(path, "w") as handle:
        for index, value in enumerate(x):
            fields = []
            for column in columns:
                fields += [f"{value:.12e}", f"{column[index]:.12e}"]
            handle.write(" ".join(fields) + "\n")
