# NAME is the tool's name on stderr (default rtmeas) and SCRIPT an optional first argument, the
# script that TOOL runs. With WHOLE_OUT set, OUT is the whole of stdout, so an empty OUT means
# none, and a failing run may still list what passed.
if(NOT NAME)
  set(NAME rtmeas)
endif()
string(REPLACE "|" ";" arguments "${ARGS}")
execute_process(COMMAND "${TOOL}" ${SCRIPT} ${arguments}
  RESULT_VARIABLE rc OUTPUT_VARIABLE out ERROR_VARIABLE err)

set(problems "")
if(NOT rc STREQUAL "${RC}")
  string(APPEND problems "exit status ${rc}, expected ${RC}\n")
endif()

if(WHOLE_OUT OR NOT OUT STREQUAL "")
  string(REPLACE "|" "\n" expected "${OUT}\n")
  if(OUT STREQUAL "")
    set(expected "")
  endif()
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

if(RC STREQUAL "0")
  if(NOT err STREQUAL "")
    string(APPEND problems "stderr is not empty\n")
  endif()
else()
  if(NOT WHOLE_OUT AND NOT out STREQUAL "")
    string(APPEND problems "stdout is not empty on failure\n")
  endif()
  if(NOT err MATCHES "^(${NAME}: |usage: ${NAME})")
    string(APPEND problems "stderr does not start with '${NAME}: '\n")
  endif()
endif()

if(NOT problems STREQUAL "")
  message(FATAL_ERROR "${NAME} ${ARGS}\n${problems}--- stdout\n${out}--- stderr\n${err}")
endif()
