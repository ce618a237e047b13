import pytest

from benches.op_guard import OperatingPointError, check_log


def test_direct_operating_point_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.0\nNo. of Data Rows : 201\n")
    check_log(log)


def test_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(OperatingPointError):
        check_log(log)


@pytest.mark.parametrize("text", [None, "", "  \n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(OperatingPointError):
        check_log(log)
