import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOC = "# gt_dac\n\n<!-- dac corners begin -->\n<!-- dac corners end -->\n"
LOG = ("dac_step ss_hot: residual_lsb_16_8=0.2, residual_lsb_16_24=0.09, residual_lsb_1_0=0.04, tau_ns=0.52, "
       "imaster_ma_0=1.43, imaster_ma_16=2.86, imaster_ma_31=4.19, idd_ma_16=4.26, vsd_src_mv_31=310\n"
       "dac_step ff_cold: residual_lsb_16_8=0.05, residual_lsb_16_24=0.05, residual_lsb_1_0=0.02, tau_ns=0.43, "
       "imaster_ma_0=1.49, imaster_ma_16=2.99, imaster_ma_31=4.38, idd_ma_16=4.44, vsd_src_mv_31=493\n")


def run(tmp_path, log_text):
    log = tmp_path / "sim.log"
    log.write_text(log_text)
    doc = tmp_path / "gt_dac.md"
    doc.write_text(DOC)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "dac_record.py"), "--log", str(log),
                             "--doc", str(doc)], capture_output=True, text=True)
    return result, doc.read_text()


def test_records_both_corners(tmp_path):
    result, text = run(tmp_path, LOG)
    assert result.returncode == 0, result.stderr
    assert "| Figure | ss_hot | ff_cold |" in text
    assert "| residual_lsb_16_8 | 0.2 | 0.05 |" in text
    assert "| imaster_ma_31 | 4.19 | 4.38 |" in text


def test_missing_figure_fails(tmp_path):
    result, text = run(tmp_path, LOG.replace("tau_ns=0.52, ", ""))
    assert result.returncode != 0
    assert text == DOC


def test_empty_log_fails(tmp_path):
    result, text = run(tmp_path, "")
    assert result.returncode != 0
    assert "no figures for ss_hot, ff_cold" in result.stderr
