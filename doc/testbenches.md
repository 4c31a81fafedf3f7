# Testbenches

The transistor testbenches are plain ngspice decks that signoff runs at each corner of signoff/ginkgo.toml. The convert and bridge testbenches instantiate the macro of benches/ginkgo_bridge.sp, which joins the analog top to the controller in co-simulation (doc/controller.md). The controller prints one line for each conversion (`ginkgo: code N at T`) and one for each weight trial, and the decks print their input schedule in the same form. scripts/measure.py reads these lines after the run and prints the figures, and tests/test_measure.py holds its known-answer tests.

## Convert

The supplies ramp from zero in 200 ns, the clock starts at 300 ns and RST_N is released a quarter cycle into cycle 10. Calibration ends at the 71st rising edge after the release, where the first frame starts. Each of the six inputs is applied half a frame before its first frame and held for two frames. A conversion counts for an input only if its whole tracking window (cycles 0 to 3) lies inside the time that input was applied. The fit error is the largest distance of the six codes (the mean of each input's conversions) from their least-squares line. Power is the mean of VDDA and VREF power over the twelve frames, taken at the sources.

## Bridge

The bridge testbench starts from the operating point, runs the real calibration, and then benches/cosim/bridge_cosim.sv takes over the controller lines for two trials a side at the stored code. TOP of each side is written to tops.txt, and the step is read 2 ns before and 30 ns after each test edge. The weight error is -64 times the step of trial 1 (lower part up, bit 6 down) over the step of trial 2 (bit 6 down alone), so a heavier lower part reads positive. The node and plate ranges are taken from the release of RST_N to CAL_DONE.

## Failures of the testbenches

| What failed | Cause | Fix |
|---|---|---|
| The first whole-converter run printed nothing after 25 minutes | The controller's 63-bit output port hung the Icarus shim of ngspice (doc/controller.md) | Three output ports of at most 23 bits |
| Calibration node floor read -0.103 V at tt | The window ran 70 ns past CAL_DONE into the first frame, where LOW_P is reset to VREF from a calibration level | The window ends at CAL_DONE, measured in the run |
| The input schedule could not be printed from .param values | A .control block cannot read .param values | The deck carries the frame start on a voltage source and computes the schedule from it |
