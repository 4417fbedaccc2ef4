#include "prilok/format.hpp"

#include <cmath>
#include <cstdio>
#include <vector>

#include "prilok/error.hpp"

namespace prilok {

std::string format_decimal(double value, int decimals) {
    if (!std::isfinite(value)) throw MeasureError("a figure is not a finite number");
    int size = std::snprintf(nullptr, 0, "%.*f", decimals, value);
    std::vector<char> buffer(static_cast<std::size_t>(size) + 1);
    std::snprintf(buffer.data(), buffer.size(), "%.*f", decimals, value);
    std::string text(buffer.data());

    if (text.find('.') != std::string::npos) {
        text.erase(text.find_last_not_of('0') + 1);
        if (text.back() == '.') text.pop_back();
    }
    if (text == "-0") text = "0";
    return text;
}

}  // namespace prilok
