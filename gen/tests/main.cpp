#define BOOST_TEST_MODULE crgen
#include <boost/test/included/unit_test.hpp>
