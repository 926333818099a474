// The model bench: block benches at the corner, fits of the model's parameters, and the model itself.
#pragma once

#include <string>

namespace jc {

// Runs the block benches at the corner of the environment, writes $SIGNOFF_DIR/params.txt and runs
// build/bin/jcmodel on it. Returns the exit status of the bench.
int model_bench();

}  // namespace jc
