# Known-answer file of the model with two compander rows

The ideal parameter file of the model's tests first gave the compander two rows, meant as a linear expander (itri proportional to u). The model interpolates ln(itri/iconst) linearly in u, as the log law of the expander asks, so two rows make an exponential between them, and the ideal ramps in u then gave an exponential triangle. The known-answer run came out at about 126 kHz instead of 100 kHz.

The file now has a row every 10 mV, so the expander is linear to well within the tests' tolerance, and every threshold and input level that the tests use falls on a row. The same holds for any fitted file: the compander table must be dense where the comparisons sit, and the fit writes 175 rows at tt.
