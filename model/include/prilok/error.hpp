// Error of a measurement that cannot be made
#pragma once

#include <stdexcept>

namespace prilok {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace prilok
