"""Read path of one read in an access bench's record: the edges from CLK through the timer and decoder to DOUT."""

from function_check import CheckError

CORE = "xcore.xrails."
GO = "go"
SAEP_N = CORE + "saep_n"
SAEN = CORE + "saen"
SAR_N = CORE + "sar_n"
DLAT = CORE + "dlat"
ROWS = 16

# (name, label) in path order; the segments add up to CLK to DOUT
SEGMENTS = [("clk_go", "CLK-go"), ("go_wl", "go-WL"), ("wl_saep", "WL-saep_n"), ("saep_pulse", "saep_n pulse"),
            ("saep_dlat", "saep_n-dlat"), ("dlat_dout", "dlat-DOUT")]

# inside saep_dlat, from the rise of saep_n
INSIDE = [("saep_saen", "(saep_n-saen)"), ("saep_sar", "(saep_n-sar_n)")]


def word_line(row):
    """The read row's word line: rows 0 to 7 in the top mat, 8 to 15 in the bottom mat."""
    if not 0 <= row < ROWS:
        raise CheckError(f"row {row} is not in the array")
    return f"{CORE}wlt{row}" if row < ROWS // 2 else f"{CORE}wlb{row - ROWS // 2}"


def crossings(times, values, threshold, start, stop, rising):
    """Times in (start, stop) at which values cross threshold upwards (rising) or downwards."""
    found = []
    for index in range(1, len(times)):
        earlier, later = values[index - 1], values[index]
        crossed = earlier < threshold <= later if rising else earlier > threshold >= later
        if not crossed:
            continue
        time = times[index - 1] + (threshold - earlier) / (later - earlier) * (times[index] - times[index - 1])
        if start < time < stop:
            found.append(time)
    return found


def first_crossing(record, name, threshold, start, stop):
    """(time, rise or fall) of the first crossing of threshold by column name in (start, stop)."""
    if name not in record:
        raise CheckError(f"the record has no column {name}")
    found = [(time, "rise") for time in crossings(record["time"], record[name], threshold, start, stop, True)]
    found += [(time, "fall") for time in crossings(record["time"], record[name], threshold, start, stop, False)]
    if not found:
        raise CheckError(f"{name} does not move between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return min(found)


def first_edge(record, name, threshold, start, stop, direction):
    """Time of the first crossing of threshold by column name in (start, stop), which must be a rise or a fall.

    A crossing the other way first means an edge out of order or a node of the other polarity, and fails.
    """
    time, moved = first_crossing(record, name, threshold, start, stop)
    if moved != direction:
        raise CheckError(f"{name} does not {direction} after {start * 1e9:.3f} ns: it {moved}s first,"
                         f" at {time * 1e9:.3f} ns")
    return time


def launch(record, threshold, clock, stop):
    """(time, rise or fall) of the edge of go that follows the CLK edge at clock."""
    return first_crossing(record, GO, threshold, clock, stop)


def read_path(record, threshold, clock, stop, row, dout, bit):
    """{segment: seconds} of the read of row launched at clock, ending at DOUT[bit]'s crossing at dout."""
    go, _ = launch(record, threshold, clock, stop)
    line = first_edge(record, word_line(row), threshold, go, stop, "rise")
    sense = first_edge(record, SAEP_N, threshold, line, stop, "fall")
    release = first_edge(record, SAEP_N, threshold, sense, stop, "rise")
    latch = first_edge(record, SAEN, threshold, sense, stop, "rise")
    restore = first_edge(record, SAR_N, threshold, sense, stop, "fall")
    strobe = first_edge(record, DLAT, threshold, sense, stop, "rise")
    if not strobe < dout < stop:
        raise CheckError(f"DOUT[{bit}] crosses at {dout * 1e9:.3f} ns, not between the rise of dlat at"
                         f" {strobe * 1e9:.3f} ns and the next CLK edge")
    return {"clk_go": go - clock, "go_wl": line - go, "wl_saep": sense - line, "saep_pulse": release - sense,
            "saep_dlat": strobe - release, "dlat_dout": dout - strobe,
            "saep_saen": latch - release, "saep_sar": restore - release}
