#pragma once

#include <stdexcept>
#include <string>

namespace uvt {

// bad or missing input named by the message
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a device whose figure cannot be had from its curves
class ExtractionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// a simulation that did not produce its result
class SimulationError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}
