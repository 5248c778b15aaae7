// Numbers read from text: command lines, tables and logs
#pragma once
#include <string>

namespace jaspra {

// The whole of text as a finite number; throws "where: 'text' is not a finite number"
double finite_number(const std::string& text, const std::string& where);

// The whole of text as a decimal integer that fits an int; throws "where: 'text' is not an integer"
int whole_number(const std::string& text, const std::string& where);

}  // namespace jaspra
