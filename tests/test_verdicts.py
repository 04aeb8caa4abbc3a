from fithel import verdicts


def write(folder, name, text):
    (folder / f"{name}.txt").write_text(text)


def test_all_pass(tmp_path):
    write(tmp_path, "sequences.INVX1.tt", "pass\nstep 1 ok\n")
    write(tmp_path, "sequences.INVX1.ss", "pass\n")
    assert verdicts.collect(tmp_path, ["sequences.INVX1.tt", "sequences.INVX1.ss"]) == []


def test_a_fail_in_either_order(tmp_path):
    write(tmp_path, "a", "pass\n")
    write(tmp_path, "b", "fail\nstep 2: Q left its rail\n")
    assert verdicts.collect(tmp_path, ["a", "b"]) == ["b: fail"]
    assert verdicts.collect(tmp_path, ["b", "a"]) == ["b: fail"]


def test_missing_empty_and_garbled(tmp_path):
    write(tmp_path, "empty", "")
    write(tmp_path, "garbled", "passed?\n")
    assert verdicts.collect(tmp_path, ["gone", "empty", "garbled"]) == [
        "gone: no verdict", "empty: unreadable verdict ''", "garbled: unreadable verdict 'passed?'"]


def test_command_exit(tmp_path):
    write(tmp_path, "sequences.INVX1.tt", "pass\n")
    write(tmp_path, "check.INVX1", "pass\n")
    write(tmp_path, "pins.INVX1", "fail\nA has 1 access point, fewer than 2\n")
    folder = ["--folder", str(tmp_path)]
    assert verdicts.main(folder + ["sequences.INVX1.tt", "check.INVX1"]) == 0
    assert verdicts.main(folder + ["sequences.INVX1.tt", "sequences.INVX1.ss"]) == 1
    assert verdicts.main(folder + ["check.INVX1", "pins.INVX1"]) == 1
    assert verdicts.main(folder + ["pins.INVX1", "check.INVX1"]) == 1
