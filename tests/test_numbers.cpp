// Known answers for reading numbers from text
#include <string>

#include "check.hpp"
#include "numbers.hpp"

using namespace jaspra;

TEST(numbers_finite_reads_the_whole_text) {
    CHECK(finite_number("2.25e-12", "x") == 2.25e-12);
    CHECK(finite_number("-3", "x") == -3);
    CHECK(finite_number("125", "x") == 125);
    CHECK_THROWS(finite_number("", "x"));
    CHECK_THROWS(finite_number("12ps", "x"));
    CHECK_THROWS(finite_number(" ", "x"));
    CHECK_THROWS(finite_number("nan", "x"));
    CHECK_THROWS(finite_number("inf", "x"));
    CHECK_THROWS(finite_number("1e999", "x"));
}

TEST(numbers_whole_reads_decimal_integers) {
    CHECK(whole_number("127", "x") == 127);
    CHECK(whole_number("-31", "x") == -31);
    CHECK(whole_number("010", "x") == 10);
    CHECK_THROWS(whole_number("1.5", "x"));
    CHECK_THROWS(whole_number("0x7f", "x"));
    CHECK_THROWS(whole_number("", "x"));
    CHECK_THROWS(whole_number("99999999999", "x"));
}

TEST(numbers_errors_name_where_and_what) {
    std::string message;
    try {
        finite_number("abc", "--symbols");
    } catch (const std::exception& error) {
        message = error.what();
    }
    CHECK(message == "--symbols: 'abc' is not a finite number");
    try {
        whole_number("7x", "--pi-code");
    } catch (const std::exception& error) {
        message = error.what();
    }
    CHECK(message == "--pi-code: '7x' is not an integer");
}
