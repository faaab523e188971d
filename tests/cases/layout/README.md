# Layout and extraction test inputs

| file | contents |
|---|---|
| `extracted_small.spice` | a short netlist written by hand in the form of Magic's `ext2spice` output, a dfrtp_4 of a few devices under the kit's name and a top of the bank's name, for the renaming and metering tests |
| `netgen_match.txt` | netgen's report of a clean LVS of the bank in this project, cut to its summary and final result |
| `netgen_pins.txt` | netgen's report of the LVS of the Verilog writer's planted fault (bit3 on D4), which ends in a pin-matching failure, cut likewise |
| `netgen_property.txt`, `netgen_truncated.txt` | `netgen_match.txt` with its final line changed to a property error, and cut before its final line |
| `dfrtp_4_extracted.sp` | the extracted dfrtp_4, written by `jolk extracted-cells` from the bank's extraction (`build/extracted/netlist/dfrtp_4.sp`) and copied here; `tests/test_layout.py` requires it to equal the cell of a fresh extraction |
| `dfrtp_4_extracted_nodesets.json` | the nodeset table of every state of that cell at tt, written by `jolk prepare dfrtp_4 --corner tt --build build/extracted --extracted` (`build/extracted/prepare/tt/dfrtp_4.json`) and copied here, so that the solver tests skip the preparation transient |

Regenerate the last two with `make build/extracted/prepare/tt/dfrtp_4.json` and copy them over after a change to the layout, the extraction or the preparation.
