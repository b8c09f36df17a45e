#pragma once

namespace uvt {

// biases, temperatures and sizes closer than these are the same
constexpr double voltage_tolerance = 1e-9;
constexpr double temperature_tolerance = 1e-9;
constexpr double size_tolerance = 1e-9;

}
