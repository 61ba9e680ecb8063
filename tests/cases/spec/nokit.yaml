kit: nokit
