#!/usr/bin/env python3
import sys

from detector_record import RecordError, main

DAC_FIGURES = ("residual_lsb_16_8", "residual_lsb_16_24", "residual_lsb_1_0", "tau_ns",
               "imaster_ma_0", "imaster_ma_16", "imaster_ma_31", "idd_ma_16", "vsd_src_mv_31")

if __name__ == "__main__":
    try:
        sys.exit(main(bench="dac_step", names=DAC_FIGURES, marker="dac corners", doc="doc/blocks/gt_dac.md",
                      corners="ss_hot,ff_cold"))
    except (RecordError, OSError) as error:
        print(f"dac_record: {error}", file=sys.stderr)
        sys.exit(1)
