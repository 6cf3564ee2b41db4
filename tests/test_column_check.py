import pytest

import column_check

VDD = 1.8
PERIOD = 4e-9


def read(index, data, row=0):
    return {"start_ns": index * 4.0, "row": row, "column": 0, "data": data, "config": "plus"}


def ramp(time, start, stop, begin, end):
    if time <= start:
        return begin
    if time >= stop:
        return end
    return begin + (end - begin) * (time - start) / (stop - start)


def waveforms(reads, access_ns, swing_mv=200.0, stuck=None):
    """Clean read cycles: the wordline's 50% point at 1.1 ns, se at 1.6 ns, and
    data out crossing 10% of its rail access_ns after the wordline."""
    time = [step * 10e-12 for step in range(int(len(reads) * PERIOD / 10e-12) + 1)]
    columns = {name: [] for name in ("time", "v(dout)", "v(se)", "sbl", "sblb", "v(wl0)")}
    previous = 0.0
    for t in time:
        index = min(int(t / PERIOD), len(reads) - 1)
        local = t - index * PERIOD
        data = reads[index]["data"]
        before = previous if index == 0 else reads[index - 1]["data"] * VDD
        after = data * VDD if stuck is None else stuck
        # data out moves linearly over 0.2 ns and passes 10% of its rail at the access time
        settle = 1.1e-9 + access_ns * 1e-9
        dout = ramp(local, settle - 0.18e-9, settle + 0.02e-9, before, after)
        columns["time"].append(t)
        columns["v(dout)"].append(dout)
        columns["v(wl0)"].append(ramp(local, 1.05e-9, 1.15e-9, 0.0, VDD))
        columns["v(se)"].append(ramp(local, 1.55e-9, 1.65e-9, 0.0, VDD))
        low = VDD - swing_mv * 1e-3 * min(1.0, max(0.0, (local - 1.1e-9) / 0.5e-9))
        columns["sbl"].append(VDD if data else low)
        columns["sblb"].append(low if data else VDD)
    return columns


def test_clean_reads():
    reads = [read(0, 1), read(1, 0), read(2, 1)]
    errors, access, least, notes = column_check.check(reads, waveforms(reads, 0.8), VDD)
    assert errors == 0
    assert access == pytest.approx(0.8, abs=0.005)
    assert least == pytest.approx(200.0, abs=1.0)
    assert notes == []


def test_wrong_bit_counts():
    reads = [read(0, 1), read(1, 0), read(2, 1)]
    columns = waveforms(reads, 0.8)
    reads[1] = read(1, 1)
    errors, _, least, _ = column_check.check(reads, columns, VDD)
    assert errors >= 1
    assert least < 0


def test_unsettled_bit_counts():
    reads = [read(0, 1), read(1, 0)]
    errors, _, _, notes = column_check.check(reads, waveforms(reads, 0.8, stuck=VDD / 2), VDD)
    assert errors == 2
    assert notes


def test_slower_read_is_the_worst():
    reads = [read(0, 1), read(1, 0)]
    fast = column_check.check(reads, waveforms(reads, 0.6), VDD)[1]
    slow = column_check.check(reads, waveforms(reads, 1.2), VDD)[1]
    assert fast == pytest.approx(0.6, abs=0.005)
    assert slow == pytest.approx(1.2, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(column_check.CheckError):
        column_check.read_waveforms(tmp_path / "column.txt")


@pytest.mark.parametrize("text", [
    "time v(dout)\n0 0\n1e-9 garbage\n",
    "time v(dout)\n0 0\n1e-9\n",
    "v(dout) sbl\n0 0\n1 1\n",
    "time v(dout)\n0 0\n2e-9 0\n1e-9 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "column.txt"
    path.write_text(text)
    with pytest.raises(column_check.CheckError):
        column_check.read_waveforms(path)


def test_missing_signal_fails():
    reads = [read(0, 1)]
    columns = waveforms(reads, 0.8)
    del columns["sblb"]
    with pytest.raises(column_check.CheckError):
        column_check.check(reads, columns, VDD)
