string(REPLACE "|" ";" arguments "${ARGS}")
execute_process(COMMAND "${TOOL}" ${arguments}
  RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)

set(problems "")
if(NOT rc STREQUAL "${RC}")
  string(APPEND problems "exit status ${rc}, expected ${RC}\n")
endif()

if(NOT OUT STREQUAL "")
  string(REPLACE "|" "\n" expected "${OUT}\n")
  if(NOT out STREQUAL expected)
    string(APPEND problems "stdout differs, expected:\n${expected}")
  endif()
endif()

if(NOT ERR STREQUAL "")
  string(FIND "${err}" "${ERR}" position)
  if(position EQUAL -1)
    string(APPEND problems "stderr lacks '${ERR}'\n")
  endif()
endif()

if(NOT RC STREQUAL "0" AND NOT out STREQUAL "")
  string(APPEND problems "stdout is not empty on failure\n")
endif()

if(NOT problems STREQUAL "")
  message(FATAL_ERROR "${TOOL} ${ARGS}\n${problems}--- stdout\n${out}--- stderr\n${err}")
endif()
