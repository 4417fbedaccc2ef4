// Plain decimal figures
#pragma once

#include <string>

namespace prilok {

// Fixed point with trailing zeros trimmed, never an exponent, nan or inf
std::string format_decimal(double value, int decimals = 6);

}  // namespace prilok
