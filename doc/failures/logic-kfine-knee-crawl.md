# Step back to f0 crawling near the knee

With KNOM at the designed 59.6 LSB, the logic bench's start with K_fine 1.0 MHz/LSB at 4.28 GHz
ended in FAIL. Its frame runs from code 33, near the flat lower knee of the fitted curve, where the
integral gain set for the nominal K_fine is several times too small. After the step back to f0 the
code crawled by 0.3 LSB a window, so no two windows agreed within the threshold, also set from
KNOM, before the 16 allowed had passed. The step back now runs with the gain and threshold of the
difference just measured at f0 + 115 MHz, and the start locks in 27.6 us.
